CMS-Fb lane and kit buffer chain on the 6 mm document line, PRBS7

* ============================================================================
* link.cir  PRBS7 eye, supply current and power against the chain
* ============================================================================

.include corner.inc
.include prbs7.inc
.include cms_rx_1.sp
.include sg13g2_buf_8.sp
.include cms_wtx_1.inc
.include cms_otx_1.inc
.include line_doc.inc

* second pass of the pattern, as sampled three bits late
.param tstop   = {bits*period}
.param window0 = {130*period}
.param window1 = {257*period}

vbench_vdd vdd 0 {vsupply}

* ----------------------------------------------------------------------------
* CMS-Fb lane
* ----------------------------------------------------------------------------

vlane_vdd lane_vdd 0 {vsupply}
vlane_vss lane_vss 0 0

xweak     data near lane_vdd lane_vss cms_wtx_1
xstrong   data near lane_vdd lane_vss cms_otx_1
xline     near far  line_6mm
xrx       far  y    lane_vdd lane_vss cms_rx_1
cy        y    0    5f

* termination point of this run
xreplica  vm   vm_y vdd 0 cms_rx_1

* ----------------------------------------------------------------------------
* Voltage-mode chain
* ----------------------------------------------------------------------------

* Four buffers each drive 1.5 mm, so a segment's wire delay is close to the
* buffer delay into it.
vchain_vdd chain_vdd 0 {vsupply}
vchain_vss chain_vss 0 0

xbuffer1  s1 data chain_vdd chain_vss sg13g2_buf_8
xpiece1   s1 b2   line_piece
xbuffer2  s2 b2   chain_vdd chain_vss sg13g2_buf_8
xpiece2   s2 b3   line_piece
xbuffer3  s3 b3   chain_vdd chain_vss sg13g2_buf_8
xpiece3   s3 b4   line_piece
xbuffer4  s4 b4   chain_vdd chain_vss sg13g2_buf_8
xpiece4   s4 chain_far line_piece
cchain    chain_far 0 5f

* ----------------------------------------------------------------------------
* Sampling taps
* ----------------------------------------------------------------------------

* The far end and Y pass tapped ideal delay lines of period/8 a tap, so one
* strobe at the bit centre three bits late samples 24 phases at once. Tap j
* samples the bit centre delayed by 3 - j/8 bits. Breakpoint control of the
* delay lines is off (rel, abs) because their breakpoints piled up and
* stopped the run with a time step too small.
efar      f0 0 far 0 1
ey        g0 0 y   0 1
tref      reference 0 reference_late 0 z0=50 td={3*period} rel=1e9 abs=1e9
rref      reference_late 0 50
vstrobe   strobe 0 pulse(0 1 {3.5*period} 1p 1p 4p {period})

tf0   f0  0 f1  0 z0=50 td={period/8} rel=1e9 abs=1e9
tf1   f1  0 f2  0 z0=50 td={period/8} rel=1e9 abs=1e9
tf2   f2  0 f3  0 z0=50 td={period/8} rel=1e9 abs=1e9
tf3   f3  0 f4  0 z0=50 td={period/8} rel=1e9 abs=1e9
tf4   f4  0 f5  0 z0=50 td={period/8} rel=1e9 abs=1e9
tf5   f5  0 f6  0 z0=50 td={period/8} rel=1e9 abs=1e9
tf6   f6  0 f7  0 z0=50 td={period/8} rel=1e9 abs=1e9
tf7   f7  0 f8  0 z0=50 td={period/8} rel=1e9 abs=1e9
tf8   f8  0 f9  0 z0=50 td={period/8} rel=1e9 abs=1e9
tf9   f9  0 f10 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf10  f10 0 f11 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf11  f11 0 f12 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf12  f12 0 f13 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf13  f13 0 f14 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf14  f14 0 f15 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf15  f15 0 f16 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf16  f16 0 f17 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf17  f17 0 f18 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf18  f18 0 f19 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf19  f19 0 f20 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf20  f20 0 f21 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf21  f21 0 f22 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf22  f22 0 f23 0 z0=50 td={period/8} rel=1e9 abs=1e9
tf23  f23 0 f24 0 z0=50 td={period/8} rel=1e9 abs=1e9
rf24  f24 0 50

tg0   g0  0 g1  0 z0=50 td={period/8} rel=1e9 abs=1e9
tg1   g1  0 g2  0 z0=50 td={period/8} rel=1e9 abs=1e9
tg2   g2  0 g3  0 z0=50 td={period/8} rel=1e9 abs=1e9
tg3   g3  0 g4  0 z0=50 td={period/8} rel=1e9 abs=1e9
tg4   g4  0 g5  0 z0=50 td={period/8} rel=1e9 abs=1e9
tg5   g5  0 g6  0 z0=50 td={period/8} rel=1e9 abs=1e9
tg6   g6  0 g7  0 z0=50 td={period/8} rel=1e9 abs=1e9
tg7   g7  0 g8  0 z0=50 td={period/8} rel=1e9 abs=1e9
tg8   g8  0 g9  0 z0=50 td={period/8} rel=1e9 abs=1e9
tg9   g9  0 g10 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg10  g10 0 g11 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg11  g11 0 g12 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg12  g12 0 g13 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg13  g13 0 g14 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg14  g14 0 g15 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg15  g15 0 g16 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg16  g16 0 g17 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg17  g17 0 g18 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg18  g18 0 g19 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg19  g19 0 g20 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg20  g20 0 g21 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg21  g21 0 g22 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg22  g22 0 g23 0 z0=50 td={period/8} rel=1e9 abs=1e9
tg23  g23 0 g24 0 z0=50 td={period/8} rel=1e9 abs=1e9
rg24  g24 0 50

* far-end margin of each sampled bit from the termination point
be0   e0  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f0) - v(vm) : v(vm) - v(f0)) : 1'
be1   e1  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f1) - v(vm) : v(vm) - v(f1)) : 1'
be2   e2  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f2) - v(vm) : v(vm) - v(f2)) : 1'
be3   e3  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f3) - v(vm) : v(vm) - v(f3)) : 1'
be4   e4  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f4) - v(vm) : v(vm) - v(f4)) : 1'
be5   e5  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f5) - v(vm) : v(vm) - v(f5)) : 1'
be6   e6  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f6) - v(vm) : v(vm) - v(f6)) : 1'
be7   e7  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f7) - v(vm) : v(vm) - v(f7)) : 1'
be8   e8  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f8) - v(vm) : v(vm) - v(f8)) : 1'
be9   e9  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f9) - v(vm) : v(vm) - v(f9)) : 1'
be10  e10 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f10) - v(vm) : v(vm) - v(f10)) : 1'
be11  e11 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f11) - v(vm) : v(vm) - v(f11)) : 1'
be12  e12 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f12) - v(vm) : v(vm) - v(f12)) : 1'
be13  e13 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f13) - v(vm) : v(vm) - v(f13)) : 1'
be14  e14 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f14) - v(vm) : v(vm) - v(f14)) : 1'
be15  e15 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f15) - v(vm) : v(vm) - v(f15)) : 1'
be16  e16 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f16) - v(vm) : v(vm) - v(f16)) : 1'
be17  e17 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f17) - v(vm) : v(vm) - v(f17)) : 1'
be18  e18 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f18) - v(vm) : v(vm) - v(f18)) : 1'
be19  e19 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f19) - v(vm) : v(vm) - v(f19)) : 1'
be20  e20 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f20) - v(vm) : v(vm) - v(f20)) : 1'
be21  e21 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f21) - v(vm) : v(vm) - v(f21)) : 1'
be22  e22 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f22) - v(vm) : v(vm) - v(f22)) : 1'
be23  e23 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(f23) - v(vm) : v(vm) - v(f23)) : 1'

* margin of each sampled bit of Y from half the rail
bh0   h0  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g0) - vsupply/2 : vsupply/2 - v(g0)) : vsupply'
bh1   h1  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g1) - vsupply/2 : vsupply/2 - v(g1)) : vsupply'
bh2   h2  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g2) - vsupply/2 : vsupply/2 - v(g2)) : vsupply'
bh3   h3  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g3) - vsupply/2 : vsupply/2 - v(g3)) : vsupply'
bh4   h4  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g4) - vsupply/2 : vsupply/2 - v(g4)) : vsupply'
bh5   h5  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g5) - vsupply/2 : vsupply/2 - v(g5)) : vsupply'
bh6   h6  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g6) - vsupply/2 : vsupply/2 - v(g6)) : vsupply'
bh7   h7  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g7) - vsupply/2 : vsupply/2 - v(g7)) : vsupply'
bh8   h8  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g8) - vsupply/2 : vsupply/2 - v(g8)) : vsupply'
bh9   h9  0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g9) - vsupply/2 : vsupply/2 - v(g9)) : vsupply'
bh10  h10 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g10) - vsupply/2 : vsupply/2 - v(g10)) : vsupply'
bh11  h11 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g11) - vsupply/2 : vsupply/2 - v(g11)) : vsupply'
bh12  h12 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g12) - vsupply/2 : vsupply/2 - v(g12)) : vsupply'
bh13  h13 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g13) - vsupply/2 : vsupply/2 - v(g13)) : vsupply'
bh14  h14 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g14) - vsupply/2 : vsupply/2 - v(g14)) : vsupply'
bh15  h15 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g15) - vsupply/2 : vsupply/2 - v(g15)) : vsupply'
bh16  h16 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g16) - vsupply/2 : vsupply/2 - v(g16)) : vsupply'
bh17  h17 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g17) - vsupply/2 : vsupply/2 - v(g17)) : vsupply'
bh18  h18 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g18) - vsupply/2 : vsupply/2 - v(g18)) : vsupply'
bh19  h19 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g19) - vsupply/2 : vsupply/2 - v(g19)) : vsupply'
bh20  h20 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g20) - vsupply/2 : vsupply/2 - v(g20)) : vsupply'
bh21  h21 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g21) - vsupply/2 : vsupply/2 - v(g21)) : vsupply'
bh22  h22 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g22) - vsupply/2 : vsupply/2 - v(g22)) : vsupply'
bh23  h23 0 v='v(strobe) > 0.5 ? (v(reference_late) > 0.5 ? v(g23) - vsupply/2 : vsupply/2 - v(g23)) : vsupply'

* ----------------------------------------------------------------------------
* Supply slope
* ----------------------------------------------------------------------------

* Supply currents are copied at 1 V per A and compared with themselves 5 ps
* later, 200 V per V giving A/ns.
hlane_dd  lane_idd  0 vlane_vdd  -1
hlane_ss  lane_iss  0 vlane_vss   1
hchain_dd chain_idd 0 vchain_vdd -1
hchain_ss chain_iss 0 vchain_vss  1
tlane_dd  lane_idd  0 lane_idd_late  0 z0=50 td=5p rel=1e9 abs=1e9
tlane_ss  lane_iss  0 lane_iss_late  0 z0=50 td=5p rel=1e9 abs=1e9
tchain_dd chain_idd 0 chain_idd_late 0 z0=50 td=5p rel=1e9 abs=1e9
tchain_ss chain_iss 0 chain_iss_late 0 z0=50 td=5p rel=1e9 abs=1e9
rlane_dd  lane_idd_late  0 50
rlane_ss  lane_iss_late  0 50
rchain_dd chain_idd_late 0 50
rchain_ss chain_iss_late 0 50
elane_dd  lane_sdd  0 lane_idd  lane_idd_late  200
elane_ss  lane_sss  0 lane_iss  lane_iss_late  200
echain_dd chain_sdd 0 chain_idd chain_idd_late 200
echain_ss chain_sss 0 chain_iss chain_iss_late 200

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.options method=gear
.save v(data) v(far) v(y) v(vm) v(chain_far)
.save v(lane_idd) v(lane_iss) v(lane_sdd) v(lane_sss)
.save v(chain_idd) v(chain_iss) v(chain_sdd) v(chain_sss)
.save v(e0) v(h0)
.save v(e1) v(h1)
.save v(e2) v(h2)
.save v(e3) v(h3)
.save v(e4) v(h4)
.save v(e5) v(h5)
.save v(e6) v(h6)
.save v(e7) v(h7)
.save v(e8) v(h8)
.save v(e9) v(h9)
.save v(e10) v(h10)
.save v(e11) v(h11)
.save v(e12) v(h12)
.save v(e13) v(h13)
.save v(e14) v(h14)
.save v(e15) v(h15)
.save v(e16) v(h16)
.save v(e17) v(h17)
.save v(e18) v(h18)
.save v(e19) v(h19)
.save v(e20) v(h20)
.save v(e21) v(h21)
.save v(e22) v(h22)
.save v(e23) v(h23)
.tran 1p {tstop} 0 5p

* ----------------------------------------------------------------------------
* Eye
* ----------------------------------------------------------------------------

.meas tran rate_gbps     param='1e-9/period'
.meas tran termination_v avg v(vm) from={window0} to={window1}
.meas tran eye0  min v(e0) from={window0} to={window1}
.meas tran eye1  min v(e1) from={window0} to={window1}
.meas tran eye2  min v(e2) from={window0} to={window1}
.meas tran eye3  min v(e3) from={window0} to={window1}
.meas tran eye4  min v(e4) from={window0} to={window1}
.meas tran eye5  min v(e5) from={window0} to={window1}
.meas tran eye6  min v(e6) from={window0} to={window1}
.meas tran eye7  min v(e7) from={window0} to={window1}
.meas tran eye8  min v(e8) from={window0} to={window1}
.meas tran eye9  min v(e9) from={window0} to={window1}
.meas tran eye10  min v(e10) from={window0} to={window1}
.meas tran eye11  min v(e11) from={window0} to={window1}
.meas tran eye12  min v(e12) from={window0} to={window1}
.meas tran eye13  min v(e13) from={window0} to={window1}
.meas tran eye14  min v(e14) from={window0} to={window1}
.meas tran eye15  min v(e15) from={window0} to={window1}
.meas tran eye16  min v(e16) from={window0} to={window1}
.meas tran eye17  min v(e17) from={window0} to={window1}
.meas tran eye18  min v(e18) from={window0} to={window1}
.meas tran eye19  min v(e19) from={window0} to={window1}
.meas tran eye20  min v(e20) from={window0} to={window1}
.meas tran eye21  min v(e21) from={window0} to={window1}
.meas tran eye22  min v(e22) from={window0} to={window1}
.meas tran eye23  min v(e23) from={window0} to={window1}
.meas tran ybit0 min v(h0) from={window0} to={window1}
.meas tran ybit1 min v(h1) from={window0} to={window1}
.meas tran ybit2 min v(h2) from={window0} to={window1}
.meas tran ybit3 min v(h3) from={window0} to={window1}
.meas tran ybit4 min v(h4) from={window0} to={window1}
.meas tran ybit5 min v(h5) from={window0} to={window1}
.meas tran ybit6 min v(h6) from={window0} to={window1}
.meas tran ybit7 min v(h7) from={window0} to={window1}
.meas tran ybit8 min v(h8) from={window0} to={window1}
.meas tran ybit9 min v(h9) from={window0} to={window1}
.meas tran ybit10 min v(h10) from={window0} to={window1}
.meas tran ybit11 min v(h11) from={window0} to={window1}
.meas tran ybit12 min v(h12) from={window0} to={window1}
.meas tran ybit13 min v(h13) from={window0} to={window1}
.meas tran ybit14 min v(h14) from={window0} to={window1}
.meas tran ybit15 min v(h15) from={window0} to={window1}
.meas tran ybit16 min v(h16) from={window0} to={window1}
.meas tran ybit17 min v(h17) from={window0} to={window1}
.meas tran ybit18 min v(h18) from={window0} to={window1}
.meas tran ybit19 min v(h19) from={window0} to={window1}
.meas tran ybit20 min v(h20) from={window0} to={window1}
.meas tran ybit21 min v(h21) from={window0} to={window1}
.meas tran ybit22 min v(h22) from={window0} to={window1}
.meas tran ybit23 min v(h23) from={window0} to={window1}
.meas tran eye_mv      param='1000*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(eye0,eye1),eye2),eye3),eye4),eye5),eye6),eye7),eye8),eye9),eye10),eye11),eye12),eye13),eye14),eye15),eye16),eye17),eye18),eye19),eye20),eye21),eye22),eye23)'
.meas tran y_margin_v  param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(ybit0,ybit1),ybit2),ybit3),ybit4),ybit5),ybit6),ybit7),ybit8),ybit9),ybit10),ybit11),ybit12),ybit13),ybit14),ybit15),ybit16),ybit17),ybit18),ybit19),ybit20),ybit21),ybit22),ybit23)'
.meas tran y_every_bit param='y_margin_v > 0.4*vsupply ? 1 : 0'

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

.meas tran lane_vdd_peak   max v(lane_idd)  from={window0} to={window1}
.meas tran lane_vss_peak   max v(lane_iss)  from={window0} to={window1}
.meas tran lane_vdd_up     max v(lane_sdd)  from={window0} to={window1}
.meas tran lane_vdd_down   min v(lane_sdd)  from={window0} to={window1}
.meas tran lane_vss_up     max v(lane_sss)  from={window0} to={window1}
.meas tran lane_vss_down   min v(lane_sss)  from={window0} to={window1}
.meas tran lane_vdd_mean   avg v(lane_idd)  from={window0} to={window1}
.meas tran chain_vdd_peak  max v(chain_idd) from={window0} to={window1}
.meas tran chain_vss_peak  max v(chain_iss) from={window0} to={window1}
.meas tran chain_vdd_up    max v(chain_sdd) from={window0} to={window1}
.meas tran chain_vdd_down  min v(chain_sdd) from={window0} to={window1}
.meas tran chain_vss_up    max v(chain_sss) from={window0} to={window1}
.meas tran chain_vss_down  min v(chain_sss) from={window0} to={window1}
.meas tran chain_vdd_mean  avg v(chain_idd) from={window0} to={window1}

.meas tran lane_peak_ma      param='1000*max(lane_vdd_peak, lane_vss_peak)'
.meas tran chain_peak_ma     param='1000*max(chain_vdd_peak, chain_vss_peak)'
.meas tran peak_ratio        param='lane_peak_ma/chain_peak_ma'
.meas tran lane_didt_ma_ns   param='1000*max(max(lane_vdd_up, -lane_vdd_down), max(lane_vss_up, -lane_vss_down))'
.meas tran chain_didt_ma_ns  param='1000*max(max(chain_vdd_up, -chain_vdd_down), max(chain_vss_up, -chain_vss_down))'
.meas tran didt_ratio        param='lane_didt_ma_ns/chain_didt_ma_ns'
.meas tran lane_power_uw     param='1e6*vsupply*lane_vdd_mean'
.meas tran chain_power_uw    param='1e6*vsupply*chain_vdd_mean'
.meas tran power_ratio       param='lane_power_uw/chain_power_uw'

* ----------------------------------------------------------------------------
* Delay after the settled start
* ----------------------------------------------------------------------------

.meas tran lane_rise   trig v(data) val={vsupply/2} rise=1 targ v(y)         val={vsupply/2} rise=1
.meas tran lane_fall   trig v(data) val={vsupply/2} fall=1 targ v(y)         val={vsupply/2} fall=1
.meas tran chain_rise  trig v(data) val={vsupply/2} rise=1 targ v(chain_far) val={vsupply/2} rise=1
.meas tran chain_fall  trig v(data) val={vsupply/2} fall=1 targ v(chain_far) val={vsupply/2} fall=1
.meas tran lane_delay_ps   param='1e12*max(lane_rise, lane_fall)'
.meas tran chain_delay_ps  param='1e12*max(chain_rise, chain_fall)'
.meas tran delay_ratio     param='lane_delay_ps/chain_delay_ps'
.end

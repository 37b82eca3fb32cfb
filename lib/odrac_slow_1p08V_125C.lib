/* ==========================================================================
   odrac_slow_1p08V_125C.lib  Odrac cells at slow_1p08V_125C
   Written by odrac/char from ngspice runs on the netlists of signoff extract.
   Delay and slew of a reduced-swing pin are taken at the library's
   thresholds as a share of that pin's own settled swing.
   ========================================================================== */
library (odrac_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  default_operating_conditions : "odrac_slow_1p08V_125C";
  operating_conditions (odrac_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (tap_1) {
    area : 3.2256;
    cell_footprint : tap;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
  cell (fill_1) {
    area : 1.6128;
    cell_footprint : fill;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
  }
  cell (dly2_1) {
    area : 11.2896;
    cell_footprint : "dly2";
    cell_leakage_power : 1509.19;
    leakage_power () {
      value : 2177.12;
      when : "!A";
    }
    leakage_power () {
      value : 841.253;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00200549;
      rise_capacitance : 0.00200565;
      fall_capacitance : 0.00200533;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.225663, 0.319955, 0.380859, 0.48108, 0.648661, 0.927871, 1.3932", \
            "0.260731, 0.355056, 0.416003, 0.51622, 0.683742, 0.962969, 1.42827", \
            "0.294961, 0.389272, 0.450247, 0.55045, 0.718011, 0.997205, 1.46252", \
            "0.350454, 0.444768, 0.505669, 0.605941, 0.773511, 1.05271, 1.51802", \
            "0.43248, 0.526806, 0.587764, 0.688009, 0.855556, 1.13478, 1.6001", \
            "0.55194, 0.646285, 0.707248, 0.807545, 0.975144, 1.25436, 1.71969", \
            "0.724923, 0.819682, 0.880667, 0.980998, 1.1486, 1.42782, 1.89318" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026929, 0.146301, 0.232166, 0.375042, 0.614825, 1.0147, 1.68119", \
            "0.026984, 0.146732, 0.232662, 0.375385, 0.615045, 1.01479, 1.68126", \
            "0.026943, 0.146911, 0.232646, 0.375391, 0.614955, 1.01481, 1.68125", \
            "0.027, 0.146679, 0.232712, 0.375389, 0.614937, 1.01481, 1.68124", \
            "0.02711, 0.14688, 0.23252, 0.37531, 0.61505, 1.01482, 1.68127", \
            "0.02735, 0.14693, 0.23274, 0.37539, 0.615, 1.01483, 1.68125", \
            "0.02809, 0.14718, 0.23284, 0.37538, 0.61505, 1.01482, 1.68123" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.271048, 0.363029, 0.416734, 0.504015, 0.649509, 0.89175, 1.29536", \
            "0.30519, 0.397213, 0.450986, 0.538274, 0.68369, 0.925926, 1.32952", \
            "0.335628, 0.427644, 0.481398, 0.568667, 0.714142, 0.956334, 1.35993", \
            "0.381022, 0.473055, 0.526802, 0.61412, 0.759558, 1.00176, 1.40537", \
            "0.44203, 0.534058, 0.587824, 0.675099, 0.820577, 1.06279, 1.4664", \
            "0.519523, 0.611646, 0.665393, 0.752744, 0.898165, 1.14039, 1.54401", \
            "0.61033, 0.702678, 0.756499, 0.843811, 0.989318, 1.23157, 1.63517" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031935, 0.127245, 0.195278, 0.310004, 0.504181, 0.828926, 1.37051", \
            "0.031935, 0.127757, 0.195693, 0.310335, 0.504419, 0.829025, 1.37058", \
            "0.031926, 0.127684, 0.195797, 0.310416, 0.50437, 0.829047, 1.3706", \
            "0.031993, 0.127825, 0.195845, 0.310372, 0.504429, 0.829058, 1.37061", \
            "0.032, 0.12764, 0.19584, 0.3104, 0.50438, 0.82908, 1.37059", \
            "0.03219, 0.12788, 0.19592, 0.31042, 0.50441, 0.82908, 1.37061", \
            "0.03259, 0.12787, 0.19593, 0.31046, 0.50441, 0.82903, 1.37059" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106693, 0.0109847, 0.0110288, 0.0110494, 0.0110571, 0.0110579, 0.0110559", \
            "0.0104761, 0.0107472, 0.0108097, 0.0108452, 0.0108569, 0.0108607, 0.0108607", \
            "0.0104173, 0.0106859, 0.0107529, 0.0107861, 0.0107987, 0.0108025, 0.0108025", \
            "0.0103904, 0.0106558, 0.0107226, 0.0107577, 0.0107713, 0.0107761, 0.0107762", \
            "0.0104496, 0.0107021, 0.0107717, 0.0108114, 0.0108275, 0.0108323, 0.0108354", \
            "0.01071, 0.0109578, 0.0110367, 0.0110706, 0.0110839, 0.0110958, 0.0110968", \
            "0.0114356, 0.0116666, 0.0117386, 0.0117879, 0.0118138, 0.0118246, 0.0118307" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0129273, 0.0132346, 0.0132759, 0.0133004, 0.0133147, 0.0133221, 0.0133251", \
            "0.0127479, 0.0130572, 0.0130972, 0.0131206, 0.0131352, 0.0131428, 0.0131455", \
            "0.0126956, 0.0130045, 0.0130451, 0.0130686, 0.0130831, 0.0130911, 0.0130938", \
            "0.012677, 0.012984, 0.0130248, 0.0130485, 0.0130637, 0.0130723, 0.0130749", \
            "0.0127516, 0.0130565, 0.0130985, 0.0131229, 0.0131392, 0.0131474, 0.0131509", \
            "0.0130273, 0.0133261, 0.0133685, 0.0133957, 0.0134133, 0.0134232, 0.0134274", \
            "0.0137491, 0.0140373, 0.0140829, 0.0141141, 0.0141356, 0.0141475, 0.0141532" \
          );
        }
      }
    }
  }
  cell (dlyp4_1) {
    area : 106.445;
    cell_footprint : "dlyp4";
    cell_leakage_power : 2293.4;
    leakage_power () {
      value : 2084.48;
      when : "!A&!S0&!S1";
    }
    leakage_power () {
      value : 2153.45;
      when : "!A&!S0&S1";
    }
    leakage_power () {
      value : 2222.42;
      when : "!A&S0&!S1";
    }
    leakage_power () {
      value : 2291.39;
      when : "!A&S0&S1";
    }
    leakage_power () {
      value : 2295.41;
      when : "A&!S0&!S1";
    }
    leakage_power () {
      value : 2364.38;
      when : "A&!S0&S1";
    }
    leakage_power () {
      value : 2433.34;
      when : "A&S0&!S1";
    }
    leakage_power () {
      value : 2502.31;
      when : "A&S0&S1";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00245907;
      rise_capacitance : 0.00245913;
      fall_capacitance : 0.00245901;
      max_transition : 2.5074;
    }
    pin (S0) {
      direction : input;
      capacitance : 0.00765191;
      rise_capacitance : 0.00765167;
      fall_capacitance : 0.00765216;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000973065, -0.00118408, -0.00123905, -0.00124213, -0.00113467, -0.000791102, 5.48985e-05" \
          );
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00844227, 0.00820825, 0.00817318, 0.00819354, 0.00830246, 0.00862421, 0.00940957" \
          );
        }
      }
    }
    pin (S1) {
      direction : input;
      capacitance : 0.0029066;
      rise_capacitance : 0.00290667;
      fall_capacitance : 0.00290653;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000280385, 0.000168446, 0.000138416, 0.000132578, 0.000187033, 0.000362664, 0.000793159" \
          );
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00317449, 0.00305045, 0.00302685, 0.00303717, 0.00308841, 0.00325244, 0.00365195" \
          );
        }
      }
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        sdf_cond : "S1 == 1'b0 && S0 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S1&!S0";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.601316, 0.754398, 0.832473, 0.948552, 1.13086, 1.42435, 1.90725", \
            "0.63201, 0.785043, 0.863131, 0.979178, 1.16149, 1.45497, 1.93785", \
            "0.662464, 0.815398, 0.893506, 1.00947, 1.19171, 1.48516, 1.96805", \
            "0.723195, 0.8759, 0.954027, 1.06978, 1.25185, 1.54524, 2.0281", \
            "0.840532, 0.993031, 1.07115, 1.18665, 1.36849, 1.66172, 2.14457", \
            "1.04768, 1.20225, 1.28054, 1.39642, 1.57845, 1.87167, 2.35443", \
            "1.3459, 1.51596, 1.59928, 1.72099, 1.90711, 2.20193, 2.68442" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111002, 0.239785, 0.322837, 0.460297, 0.694779, 1.09536, 1.77288", \
            "0.111074, 0.23977, 0.323082, 0.46055, 0.694889, 1.09546, 1.77294", \
            "0.111214, 0.239706, 0.322884, 0.460307, 0.69471, 1.09534, 1.77293", \
            "0.111579, 0.23953, 0.32257, 0.46006, 0.69436, 1.09516, 1.77285", \
            "0.11223, 0.23949, 0.32214, 0.4598, 0.69409, 1.09497, 1.7728", \
            "0.11678, 0.24266, 0.32497, 0.4618, 0.69538, 1.09566, 1.773", \
            "0.13463, 0.26687, 0.3491, 0.48278, 0.71122, 1.10415, 1.77602" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.627558, 0.755836, 0.811364, 0.88533, 0.989189, 1.13942, 1.3643", \
            "0.661142, 0.789377, 0.844906, 0.918881, 1.02273, 1.17299, 1.39786", \
            "0.694602, 0.822726, 0.878256, 0.952226, 1.05603, 1.20626, 1.43111", \
            "0.760586, 0.888325, 0.943876, 1.01782, 1.12148, 1.27159, 1.49638", \
            "0.886184, 1.01325, 1.06877, 1.14272, 1.24611, 1.39599, 1.62065", \
            "1.10121, 1.22954, 1.28534, 1.35954, 1.46326, 1.61343, 1.8383", \
            "1.41679, 1.55423, 1.6131, 1.69097, 1.7993, 1.9539, 2.18214" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.149715, 0.214649, 0.251138, 0.308892, 0.402213, 0.555058, 0.8094", \
            "0.149688, 0.214635, 0.251131, 0.309153, 0.402512, 0.55518, 0.80955", \
            "0.14965, 0.214577, 0.251025, 0.309045, 0.4024, 0.55508, 0.80944", \
            "0.1496, 0.21439, 0.25077, 0.30876, 0.40202, 0.55474, 0.80918", \
            "0.15019, 0.21411, 0.25049, 0.30835, 0.40152, 0.55398, 0.80859", \
            "0.15559, 0.21771, 0.25346, 0.31061, 0.4033, 0.55533, 0.80947", \
            "0.17504, 0.23766, 0.27347, 0.33045, 0.42212, 0.57196, 0.82165" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S1 == 1'b0 && S0 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S1&S0";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.806039, 0.954524, 1.03186, 1.14823, 1.33059, 1.62404, 2.10691", \
            "0.836714, 0.985206, 1.06257, 1.17899, 1.36134, 1.65474, 2.13761", \
            "0.868613, 1.01711, 1.09447, 1.21089, 1.39324, 1.68664, 2.16951", \
            "0.92808, 1.07658, 1.15394, 1.27036, 1.45271, 1.74612, 2.22898", \
            "1.01564, 1.16414, 1.24149, 1.35791, 1.54026, 1.83366, 2.31652", \
            "1.13161, 1.28011, 1.35745, 1.47385, 1.65619, 1.9496, 2.43244", \
            "1.27936, 1.42785, 1.50515, 1.62154, 1.80387, 2.09726, 2.58011" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.110442, 0.235744, 0.320229, 0.45949, 0.69515, 1.09543, 1.77285", \
            "0.110453, 0.23602, 0.3206, 0.45981, 0.69538, 1.09554, 1.77291", \
            "0.11045, 0.23601, 0.3206, 0.45981, 0.69537, 1.09554, 1.77291", \
            "0.11044, 0.2361, 0.32054, 0.45978, 0.69535, 1.09553, 1.7729", \
            "0.11046, 0.23611, 0.32056, 0.45978, 0.69535, 1.09552, 1.7729", \
            "0.11053, 0.23618, 0.32049, 0.45976, 0.69534, 1.09549, 1.77289", \
            "0.11073, 0.23601, 0.32058, 0.45972, 0.69531, 1.0955, 1.77285" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.856556, 0.981011, 1.03573, 1.11023, 1.21505, 1.36588, 1.59092", \
            "0.889589, 1.01414, 1.06884, 1.14336, 1.24821, 1.39903, 1.62406", \
            "0.923455, 1.04801, 1.10271, 1.17723, 1.28208, 1.4329, 1.65793", \
            "0.987211, 1.11175, 1.16646, 1.24099, 1.34583, 1.49665, 1.72168", \
            "1.08384, 1.20838, 1.26307, 1.3376, 1.44244, 1.59326, 1.81828", \
            "1.21646, 1.34098, 1.39566, 1.47017, 1.57499, 1.72581, 1.95083", \
            "1.39614, 1.52063, 1.57529, 1.64978, 1.7546, 1.90539, 2.1304" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.149364, 0.21134, 0.249396, 0.30919, 0.40423, 0.55712, 0.81038", \
            "0.149577, 0.2117, 0.24982, 0.30965, 0.40455, 0.55733, 0.81051", \
            "0.14957, 0.21171, 0.24983, 0.30964, 0.40452, 0.55736, 0.81049", \
            "0.14957, 0.21163, 0.24983, 0.30965, 0.40455, 0.55736, 0.81049", \
            "0.1495, 0.21169, 0.24982, 0.30962, 0.40449, 0.55735, 0.81048", \
            "0.14961, 0.21158, 0.24976, 0.3096, 0.40455, 0.55727, 0.81049", \
            "0.14965, 0.21152, 0.24976, 0.3095, 0.40437, 0.55728, 0.81048" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S1 == 1'b1 && S0 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S1&!S0";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.960209, 1.1143, 1.19175, 1.30707, 1.48782, 1.78004, 2.26234", \
            "0.992496, 1.14688, 1.22434, 1.33963, 1.52031, 1.81248, 2.29476", \
            "1.02645, 1.18083, 1.25829, 1.37359, 1.55427, 1.84644, 2.32872", \
            "1.09502, 1.24936, 1.32682, 1.44211, 1.6228, 1.91496, 2.39723", \
            "1.21483, 1.36921, 1.44668, 1.56196, 1.74264, 2.03482, 2.5171", \
            "1.38515, 1.5395, 1.61698, 1.73227, 1.91297, 2.20515, 2.68742", \
            "1.60817, 1.76246, 1.83993, 1.95522, 2.13592, 2.42811, 2.91039" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.112213, 0.23968, 0.32148, 0.45787, 0.69217, 1.09298, 1.77172", \
            "0.1126, 0.24072, 0.32216, 0.45821, 0.69231, 1.09304, 1.77176", \
            "0.11252, 0.24072, 0.32217, 0.45821, 0.69232, 1.09304, 1.77176", \
            "0.11258, 0.24062, 0.32217, 0.45814, 0.69231, 1.09304, 1.77175", \
            "0.11259, 0.24073, 0.32211, 0.45825, 0.69227, 1.09303, 1.77174", \
            "0.1126, 0.24039, 0.32211, 0.45825, 0.69232, 1.09303, 1.77175", \
            "0.11244, 0.24052, 0.32198, 0.45817, 0.69227, 1.09299, 1.77175" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.997181, 1.12686, 1.18256, 1.25699, 1.36019, 1.50785, 1.72896", \
            "1.03138, 1.1612, 1.2169, 1.29133, 1.39455, 1.5422, 1.76329", \
            "1.06624, 1.196, 1.25173, 1.3262, 1.4294, 1.57704, 1.79813", \
            "1.13736, 1.2672, 1.32288, 1.39732, 1.50054, 1.64819, 1.86928", \
            "1.26603, 1.39586, 1.45155, 1.52599, 1.62921, 1.77686, 1.99795", \
            "1.4536, 1.5834, 1.63909, 1.71351, 1.81672, 1.96436, 2.18544", \
            "1.71015, 1.8398, 1.89543, 1.96983, 2.07301, 2.2206, 2.44165" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.146824, 0.21536, 0.25247, 0.30949, 0.40048, 0.54961, 0.80129", \
            "0.14702, 0.21603, 0.25304, 0.31, 0.40099, 0.54986, 0.80138", \
            "0.14721, 0.21607, 0.25319, 0.31001, 0.40089, 0.5499, 0.80145", \
            "0.14703, 0.21598, 0.25305, 0.30998, 0.401, 0.54984, 0.80137", \
            "0.14703, 0.21601, 0.25306, 0.30998, 0.401, 0.54984, 0.80138", \
            "0.14691, 0.2158, 0.25299, 0.30995, 0.40095, 0.54983, 0.80136", \
            "0.14653, 0.21551, 0.25272, 0.30973, 0.40068, 0.54972, 0.80129" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S1 == 1'b1 && S0 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S1&S0";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.13229, 1.28548, 1.36242, 1.47716, 1.65739, 1.94932, 2.43149", \
            "1.16335, 1.31672, 1.39366, 1.50836, 1.6885, 1.98033, 2.46248", \
            "1.19526, 1.34862, 1.42556, 1.54026, 1.72036, 2.01224, 2.49438", \
            "1.25474, 1.40811, 1.48505, 1.59974, 1.77988, 2.07171, 2.55388", \
            "1.34251, 1.49588, 1.57283, 1.68752, 1.86766, 2.15949, 2.64165", \
            "1.45898, 1.61228, 1.68923, 1.80391, 1.98406, 2.27588, 2.75803", \
            "1.60753, 1.76091, 1.83786, 1.95254, 2.13267, 2.42451, 2.90667" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11256, 0.23854, 0.31991, 0.4562, 0.69083, 1.09222, 1.77145", \
            "0.11316, 0.23924, 0.32038, 0.45649, 0.69098, 1.09229, 1.7715", \
            "0.11317, 0.23942, 0.32046, 0.4565, 0.69094, 1.09227, 1.7715", \
            "0.11314, 0.23938, 0.32049, 0.45655, 0.691, 1.09227, 1.7715", \
            "0.11309, 0.23935, 0.32044, 0.45655, 0.69099, 1.09228, 1.77151", \
            "0.11319, 0.23932, 0.32045, 0.45652, 0.69099, 1.09228, 1.7715", \
            "0.11313, 0.23951, 0.32043, 0.45646, 0.69097, 1.09227, 1.7715" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.17817, 1.30787, 1.3635, 1.43779, 1.54074, 1.68803, 1.90873", \
            "1.21131, 1.34084, 1.39641, 1.47074, 1.5737, 1.721, 1.94168", \
            "1.24517, 1.37469, 1.43027, 1.5046, 1.60756, 1.75485, 1.97553", \
            "1.30892, 1.43844, 1.49401, 1.56834, 1.6713, 1.8186, 2.03927", \
            "1.40565, 1.53517, 1.59074, 1.66507, 1.76803, 1.91533, 2.13601", \
            "1.5384, 1.6679, 1.72354, 1.79784, 1.90081, 2.0481, 2.26878", \
            "1.71887, 1.84839, 1.90397, 1.9783, 2.08126, 2.22854, 2.44922" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14906, 0.21601, 0.25271, 0.30934, 0.39994, 0.54874, 0.80035", \
            "0.14962, 0.21663, 0.25358, 0.31, 0.40041, 0.5491, 0.80056", \
            "0.14964, 0.21663, 0.2536, 0.30999, 0.40038, 0.54909, 0.80056", \
            "0.14963, 0.21663, 0.2536, 0.30999, 0.40039, 0.54909, 0.80056", \
            "0.14964, 0.21663, 0.25359, 0.30999, 0.40039, 0.54909, 0.80056", \
            "0.14966, 0.21671, 0.25354, 0.31005, 0.40046, 0.54909, 0.80053", \
            "0.14965, 0.21664, 0.2536, 0.30986, 0.40033, 0.54907, 0.80055" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S1&!S0";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0338162, 0.0337205, 0.0337605, 0.0338323, 0.0339389, 0.0340645, 0.0341886", \
            "0.0337169, 0.0335839, 0.0336353, 0.033726, 0.0338386, 0.0339672, 0.0340933", \
            "0.0336956, 0.0335641, 0.0336106, 0.0337007, 0.0338113, 0.0339389, 0.034064", \
            "0.0337158, 0.0335823, 0.0336221, 0.0337092, 0.0338137, 0.0339364, 0.0340624", \
            "0.0338651, 0.03372, 0.0337476, 0.033825, 0.0339156, 0.0340262, 0.0341473", \
            "0.0344024, 0.0341739, 0.0341818, 0.0342288, 0.0342923, 0.03438, 0.034489", \
            "0.0357926, 0.0353874, 0.0353746, 0.0353682, 0.0353808, 0.0354304, 0.0355125" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0377502, 0.0369676, 0.0369402, 0.0369681, 0.0370239, 0.0370824, 0.0371303", \
            "0.0376866, 0.0369033, 0.0368747, 0.0369033, 0.0369587, 0.0370173, 0.0370653", \
            "0.0376702, 0.0368854, 0.0368554, 0.0368822, 0.0369374, 0.0369967, 0.0370456", \
            "0.0376747, 0.0368826, 0.0368464, 0.0368681, 0.0369216, 0.0369829, 0.0370348", \
            "0.0377921, 0.0369716, 0.0369196, 0.0369273, 0.0369749, 0.037038, 0.0370962", \
            "0.0383181, 0.0373782, 0.0372839, 0.0372534, 0.0372749, 0.037328, 0.0373884", \
            "0.0397658, 0.0385432, 0.0383703, 0.038265, 0.0382247, 0.0382393, 0.0382831" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S1&S0";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0311956, 0.03107, 0.0310994, 0.0311616, 0.03126, 0.0313822, 0.0315046", \
            "0.0310235, 0.0308756, 0.0309249, 0.0309953, 0.0310977, 0.0312209, 0.0313463", \
            "0.0309516, 0.0308038, 0.030853, 0.030924, 0.0310254, 0.0311496, 0.031274", \
            "0.0309452, 0.0307979, 0.0308465, 0.0309174, 0.0310198, 0.031143, 0.0312674", \
            "0.0311188, 0.0309712, 0.0310198, 0.0310902, 0.0311926, 0.0313168, 0.0314412", \
            "0.0316736, 0.0315269, 0.0315751, 0.0316458, 0.0317481, 0.0318724, 0.0319958", \
            "0.0329969, 0.0328471, 0.0328976, 0.03297, 0.0330673, 0.0331916, 0.033317" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04047, 0.0396218, 0.03957, 0.0395783, 0.0396229, 0.0396773, 0.039725", \
            "0.0403268, 0.0394801, 0.039428, 0.0394343, 0.0394776, 0.0395317, 0.0395792", \
            "0.0402622, 0.0394155, 0.0393635, 0.0393698, 0.0394133, 0.0394673, 0.0395148", \
            "0.040251, 0.039404, 0.0393517, 0.0393584, 0.0394019, 0.0394559, 0.0395033", \
            "0.0404037, 0.0395569, 0.0395042, 0.039511, 0.0395544, 0.0396083, 0.0396556", \
            "0.0409008, 0.0400533, 0.0400008, 0.0400072, 0.0400504, 0.0401046, 0.0401518", \
            "0.0421323, 0.0412832, 0.04123, 0.041236, 0.0412792, 0.0413328, 0.04138" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S1&!S0";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032686, 0.0326689, 0.0327275, 0.0328145, 0.0329239, 0.0330394, 0.0331471", \
            "0.0325927, 0.03261, 0.0326735, 0.0327632, 0.0328766, 0.0329931, 0.0331018", \
            "0.0325671, 0.0325845, 0.0326481, 0.0327379, 0.0328513, 0.0329678, 0.0330765", \
            "0.0325848, 0.0326022, 0.0326665, 0.0327563, 0.0328687, 0.0329872, 0.0330959", \
            "0.0327253, 0.0327432, 0.0328065, 0.0328981, 0.0330106, 0.033129, 0.0332377", \
            "0.0331894, 0.0332067, 0.0332699, 0.0333618, 0.0334752, 0.0335957, 0.0337044", \
            "0.0343652, 0.0343885, 0.0344532, 0.0345351, 0.0346526, 0.034776, 0.0348867" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038981, 0.0383408, 0.0383479, 0.0383974, 0.0384638, 0.0385273, 0.0385788", \
            "0.0389108, 0.0382742, 0.0382803, 0.0383275, 0.0383923, 0.0384554, 0.0385066", \
            "0.0388854, 0.0382487, 0.0382542, 0.0383017, 0.0383663, 0.0384293, 0.0384804", \
            "0.038877, 0.0382405, 0.0382467, 0.0382942, 0.0383588, 0.0384218, 0.0384728", \
            "0.0389718, 0.0383363, 0.0383427, 0.0383907, 0.0384555, 0.0385183, 0.0385689", \
            "0.0393417, 0.0387066, 0.038713, 0.0387615, 0.0388271, 0.0388897, 0.0389399", \
            "0.0403477, 0.0397166, 0.039725, 0.039774, 0.039841, 0.0399038, 0.0399534" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S1&S0";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0300748, 0.0300524, 0.0301162, 0.0302078, 0.030319, 0.0304321, 0.0305351", \
            "0.0299186, 0.0299287, 0.0299928, 0.0300855, 0.0301967, 0.0303057, 0.0304068", \
            "0.0298484, 0.0298584, 0.0299226, 0.0300151, 0.0301244, 0.0302354, 0.0303365", \
            "0.0298441, 0.0298543, 0.0299185, 0.0300115, 0.0301218, 0.0302308, 0.0303349", \
            "0.0300183, 0.0300279, 0.0300921, 0.0301843, 0.0302955, 0.0304046, 0.0305077", \
            "0.0305689, 0.0305794, 0.0306436, 0.0307368, 0.030847, 0.0309561, 0.0310582", \
            "0.0318844, 0.0318997, 0.031965, 0.0320469, 0.0321611, 0.0322701, 0.0323742" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0416388, 0.0409757, 0.0409789, 0.0410233, 0.0410846, 0.0411438, 0.0411927", \
            "0.0414953, 0.0408334, 0.0408344, 0.0408765, 0.0409358, 0.0409946, 0.0410433", \
            "0.0414305, 0.0407691, 0.0407695, 0.0408116, 0.0408709, 0.0409297, 0.040978", \
            "0.0414173, 0.0407556, 0.0407563, 0.0407984, 0.0408576, 0.0409165, 0.0409647", \
            "0.0415632, 0.0409018, 0.0409023, 0.0409443, 0.0410036, 0.0410625, 0.0411107", \
            "0.0420485, 0.0413874, 0.0413877, 0.0414298, 0.0414892, 0.0415481, 0.0415964", \
            "0.0432687, 0.0426072, 0.0426074, 0.0426492, 0.042709, 0.0427678, 0.0428162" \
          );
        }
      }
    }
  }
  cell (cms_wtx_1) {
    area : 72.576;
    cell_footprint : cms_wtx;
    dont_use : true;
    cell_leakage_power : 2.10346e+07;
    leakage_power () {
      value : 2.18026e+07;
      when : "!A";
    }
    leakage_power () {
      value : 2.02667e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00207926;
      rise_capacitance : 0.00207913;
      fall_capacitance : 0.00207939;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.235737, 0.287362, 0.316549, 0.359667, 0.425654, 0.530657, 0.703278", \
            "0.272063, 0.323681, 0.352993, 0.396122, 0.462026, 0.567084, 0.73964", \
            "0.30832, 0.359807, 0.389159, 0.432323, 0.498315, 0.60331, 0.775921", \
            "0.381866, 0.433211, 0.462218, 0.505472, 0.571715, 0.676806, 0.849431", \
            "0.523387, 0.573882, 0.603292, 0.646648, 0.712938, 0.817977, 0.990528", \
            "0.735635, 0.782978, 0.813735, 0.861031, 0.932707, 1.04041, 1.21278", \
            "1.04068, 1.08659, 1.11644, 1.16348, 1.23843, 1.3547, 1.53204" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.179151, 0.230687, 0.272788, 0.347109, 0.476624, 0.695414, 1.0749", \
            "0.178804, 0.230354, 0.27244, 0.346757, 0.476278, 0.695102, 1.07454", \
            "0.17925, 0.230597, 0.27273, 0.346869, 0.476348, 0.695243, 1.07455", \
            "0.179861, 0.231424, 0.27349, 0.347391, 0.476742, 0.695379, 1.07462", \
            "0.19481, 0.24142, 0.28166, 0.35382, 0.48097, 0.69782, 1.07568", \
            "0.23587, 0.27963, 0.31674, 0.38384, 0.50466, 0.71516, 1.08598", \
            "0.26458, 0.3218, 0.36498, 0.43327, 0.54706, 0.74781, 1.11009" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.214515, 0.257157, 0.282264, 0.320091, 0.378457, 0.470748, 0.620949", \
            "0.249908, 0.292731, 0.317897, 0.355703, 0.414064, 0.506327, 0.656433", \
            "0.285138, 0.327858, 0.353106, 0.390924, 0.449315, 0.541567, 0.691703", \
            "0.355865, 0.398353, 0.423516, 0.461409, 0.51986, 0.612243, 0.762468", \
            "0.48043, 0.523287, 0.549074, 0.58796, 0.646934, 0.739526, 0.889689", \
            "0.652955, 0.695378, 0.722117, 0.763376, 0.826437, 0.922463, 1.07368", \
            "0.874924, 0.918347, 0.945917, 0.988354, 1.05439, 1.15623, 1.31266" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1592, 0.20837, 0.246963, 0.31322, 0.425812, 0.616314, 0.952282", \
            "0.158831, 0.207518, 0.246226, 0.312671, 0.425363, 0.615821, 0.95187", \
            "0.159154, 0.207774, 0.246399, 0.312809, 0.425446, 0.615917, 0.951857", \
            "0.160384, 0.208892, 0.247367, 0.313476, 0.4259, 0.616135, 0.951933", \
            "0.17843, 0.22186, 0.25835, 0.32206, 0.43196, 0.61989, 0.95392", \
            "0.21063, 0.25376, 0.28877, 0.34897, 0.45357, 0.63614, 0.96438", \
            "0.24749, 0.29525, 0.33192, 0.39198, 0.49183, 0.66704, 0.98632" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184096, 0.0177424, 0.0172991, 0.0165719, 0.0153658, 0.0133825, 0.0101273", \
            "0.018375, 0.0177008, 0.0172566, 0.0165294, 0.0153243, 0.013344, 0.0100918", \
            "0.0183786, 0.0177004, 0.0172561, 0.016527, 0.0153258, 0.0133455, 0.0100943", \
            "0.0184276, 0.0177354, 0.0172872, 0.016561, 0.0153568, 0.0133835, 0.0101374", \
            "0.0186766, 0.0179094, 0.0174362, 0.016685, 0.0154668, 0.0134875, 0.0102404", \
            "0.0194617, 0.0185575, 0.0180193, 0.0172031, 0.0159249, 0.0138916, 0.0106084", \
            "0.0211398, 0.0200936, 0.0194744, 0.0185512, 0.017151, 0.0149977, 0.0116166" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198377, 0.0192497, 0.0188397, 0.0181524, 0.0169908, 0.0150574, 0.0118638", \
            "0.0197012, 0.0191102, 0.0186962, 0.0180059, 0.0168422, 0.0149099, 0.0117163", \
            "0.0195957, 0.0189988, 0.0185867, 0.0178974, 0.0167358, 0.0148044, 0.0116128", \
            "0.0194127, 0.0187998, 0.0183828, 0.0176934, 0.0165368, 0.0146094, 0.0114248", \
            "0.0192617, 0.0185658, 0.0181218, 0.0174084, 0.0162398, 0.0143075, 0.0111209", \
            "0.0194198, 0.0185939, 0.0180939, 0.0173195, 0.0160919, 0.0141155, 0.0108979", \
            "0.0202379, 0.019251, 0.018664, 0.0177876, 0.016448, 0.0143677, 0.0110641" \
          );
        }
      }
    }
  }
  cell (cms_otx_1) {
    area : 62.8992;
    cell_footprint : cms_otx;
    dont_use : true;
    cell_leakage_power : 2.29545e+07;
    leakage_power () {
      value : 2.35728e+07;
      when : "!A";
    }
    leakage_power () {
      value : 2.23362e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0165409;
      rise_capacitance : 0.016524;
      fall_capacitance : 0.0165578;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.189921, 0.20611, 0.215066, 0.227705, 0.245547, 0.270768, 0.306953", \
            "0.218168, 0.233905, 0.242741, 0.255345, 0.273173, 0.298347, 0.3346", \
            "0.242923, 0.258115, 0.266684, 0.279063, 0.296885, 0.322103, 0.358378", \
            "0.287837, 0.30331, 0.311909, 0.324048, 0.341477, 0.366861, 0.403614", \
            "0.334009, 0.353659, 0.36466, 0.380358, 0.402295, 0.43211, 0.472665", \
            "0.373329, 0.395763, 0.40873, 0.42728, 0.45331, 0.489028, 0.538285", \
            "0.377708, 0.403421, 0.418748, 0.440888, 0.472054, 0.514165, 0.571034" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033482, 0.044222, 0.050675, 0.060136, 0.074468, 0.096251, 0.130469", \
            "0.032168, 0.042935, 0.049512, 0.059241, 0.073758, 0.09583, 0.130368", \
            "0.031452, 0.041327, 0.048018, 0.057977, 0.072769, 0.095105, 0.129946", \
            "0.039535, 0.046084, 0.050855, 0.058941, 0.073266, 0.095456, 0.130424", \
            "0.062362, 0.070202, 0.075381, 0.083527, 0.095999, 0.114909, 0.147336", \
            "0.09087, 0.09725, 0.10217, 0.11117, 0.12541, 0.14781, 0.18236", \
            "0.1381, 0.14144, 0.14519, 0.15224, 0.16506, 0.18641, 0.22287" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.233859, 0.254456, 0.264995, 0.279035, 0.297659, 0.321883, 0.353906", \
            "0.264848, 0.284748, 0.294983, 0.30864, 0.326868, 0.350943, 0.382943", \
            "0.295175, 0.314264, 0.324142, 0.337521, 0.355463, 0.37914, 0.410818", \
            "0.351334, 0.368809, 0.378126, 0.390766, 0.40788, 0.4308, 0.461658", \
            "0.434073, 0.451819, 0.46131, 0.474323, 0.492004, 0.515814, 0.548102", \
            "0.528355, 0.548472, 0.559552, 0.575098, 0.59609, 0.62325, 0.658704", \
            "0.645155, 0.669482, 0.68335, 0.702611, 0.729063, 0.763692, 0.808643" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073241, 0.076083, 0.078319, 0.082045, 0.088484, 0.099706, 0.118732", \
            "0.066956, 0.070294, 0.073132, 0.077829, 0.085402, 0.097825, 0.117887", \
            "0.060769, 0.065021, 0.068153, 0.073416, 0.081838, 0.095103, 0.115936", \
            "0.04852, 0.054481, 0.058584, 0.064926, 0.074537, 0.089112, 0.111414", \
            "0.043805, 0.05067, 0.05509, 0.0622, 0.07333, 0.08954, 0.11261", \
            "0.05676, 0.06347, 0.06812, 0.07546, 0.08598, 0.10097, 0.12344", \
            "0.08825, 0.09385, 0.0985, 0.10548, 0.11629, 0.13265, 0.15514" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0608579, 0.0643569, 0.0666176, 0.0700419, 0.0748768, 0.0806996, 0.0860831", \
            "0.0606148, 0.0641089, 0.0663725, 0.0698068, 0.0746657, 0.0805316, 0.085979", \
            "0.0608217, 0.0642637, 0.0665174, 0.0699386, 0.0747966, 0.0806764, 0.0861509", \
            "0.0620855, 0.0652165, 0.0673512, 0.0706684, 0.0754114, 0.0812542, 0.0867237", \
            "0.0678851, 0.0698452, 0.0714298, 0.0741491, 0.07835, 0.0837409, 0.0889433", \
            "0.0840383, 0.0841844, 0.084585, 0.0856073, 0.0877542, 0.0911561, 0.0949236", \
            "0.117003, 0.115882, 0.115227, 0.114383, 0.113493, 0.112756, 0.111939" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0812286, 0.087303, 0.0911822, 0.0970843, 0.105615, 0.116434, 0.1274", \
            "0.0807005, 0.086806, 0.0906872, 0.0965903, 0.105099, 0.115873, 0.126739", \
            "0.0808234, 0.0869248, 0.090807, 0.0967051, 0.10522, 0.11602, 0.12691", \
            "0.0817012, 0.0877426, 0.0916028, 0.0974979, 0.106067, 0.116973, 0.127992", \
            "0.0827338, 0.0888043, 0.0927065, 0.0986866, 0.107402, 0.118589, 0.130021", \
            "0.084472, 0.0898415, 0.0934747, 0.0991498, 0.107522, 0.118379, 0.129913", \
            "0.0905705, 0.094709, 0.0976292, 0.102374, 0.109705, 0.119647, 0.130572" \
          );
        }
      }
    }
  }
  cell (cms_rx_1) {
    area : 12.9024;
    cell_footprint : cms_rx;
    dont_use : true;
    cell_leakage_power : 1.45302e+07;
    leakage_power () {
      value : 1.43964e+07;
      when : "!A";
    }
    leakage_power () {
      value : 1.4664e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0176656;
      rise_capacitance : 0.0177377;
      fall_capacitance : 0.0175935;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.354297, 0.627371, 0.747411, 0.921233, 1.19429, 1.64362, 2.39289", \
            "0.363985, 0.636764, 0.756806, 0.930617, 1.20358, 1.65287, 2.40216", \
            "0.37884, 0.651553, 0.771594, 0.945423, 1.21842, 1.66775, 2.41704", \
            "0.41849, 0.6908, 0.810873, 0.984755, 1.25778, 1.70713, 2.45645", \
            "0.510944, 0.790962, 0.911893, 1.08624, 1.35933, 1.80859, 2.55786", \
            "0.642523, 1.00463, 1.14024, 1.32159, 1.59605, 2.0444, 2.79284", \
            "0.816234, 1.32164, 1.52131, 1.77051, 2.09014, 2.54277, 3.28757" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135113, 0.344679, 0.463117, 0.663256, 1.01804, 1.63539, 2.68222", \
            "0.135944, 0.345324, 0.463665, 0.663611, 1.01813, 1.63539, 2.68218", \
            "0.136024, 0.345433, 0.463692, 0.663646, 1.01817, 1.6354, 2.68218", \
            "0.136087, 0.345794, 0.464028, 0.663738, 1.01828, 1.63541, 2.68218", \
            "0.15984, 0.35288, 0.46869, 0.66639, 1.01936, 1.63566, 2.68219", \
            "0.24115, 0.432, 0.5267, 0.69949, 1.03212, 1.63855, 2.68241", \
            "0.37766, 0.64977, 0.75941, 0.90935, 1.17159, 1.69779, 2.69018" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.338645, 0.59249, 0.708786, 0.888449, 1.18624, 1.68384, 2.51448", \
            "0.345994, 0.599357, 0.715698, 0.895386, 1.19315, 1.69075, 2.52139", \
            "0.357644, 0.610934, 0.727284, 0.906991, 1.20478, 1.7024, 2.53307", \
            "0.390754, 0.643835, 0.760194, 0.939903, 1.2377, 1.73535, 2.56604", \
            "0.462696, 0.730524, 0.847651, 1.02724, 1.32462, 1.822, 2.65254", \
            "0.541034, 0.899981, 1.03607, 1.22088, 1.51589, 2.01086, 2.83988", \
            "0.610984, 1.11252, 1.30935, 1.55789, 1.89174, 2.38841, 3.2116" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.123591, 0.31686, 0.440298, 0.661774, 1.05441, 1.72338, 2.84308", \
            "0.124401, 0.317677, 0.440811, 0.662001, 1.0545, 1.72338, 2.84306", \
            "0.124415, 0.317741, 0.440887, 0.662012, 1.0545, 1.72339, 2.84307", \
            "0.125103, 0.318389, 0.441241, 0.662167, 1.05453, 1.72339, 2.84307", \
            "0.157811, 0.32878, 0.44708, 0.66468, 1.05511, 1.72345, 2.84307", \
            "0.23982, 0.42455, 0.51693, 0.70157, 1.06555, 1.72431, 2.84307", \
            "0.37699, 0.64233, 0.74796, 0.90658, 1.19834, 1.77956, 2.85152" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0019122, 0.001779, 0.00181223, 0.00184306, 0.00186699, 0.00188388, 0.00189269", \
            "0.00187866, 0.00174326, 0.00177549, 0.00180732, 0.00183325, 0.00184914, 0.00185995", \
            "0.00186667, 0.00172097, 0.0017522, 0.00178403, 0.00181196, 0.00183185, 0.00184466", \
            "0.00191654, 0.00172794, 0.00175217, 0.001783, 0.00181193, 0.00183482, 0.00185063", \
            "0.00227803, 0.00188743, 0.00188366, 0.00189549, 0.00191442, 0.00193431, 0.00195112", \
            "0.00337257, 0.00248186, 0.00240909, 0.00236592, 0.00234585, 0.00234074, 0.00234355", \
            "0.00581843, 0.00409073, 0.00385995, 0.00368079, 0.00355472, 0.0034706, 0.00341841" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00341335, 0.00337907, 0.00341516, 0.00344469, 0.00346687, 0.00348082, 0.00348874", \
            "0.00335261, 0.00330933, 0.00334442, 0.00337495, 0.00339813, 0.00341308, 0.003423", \
            "0.00331732, 0.00326004, 0.00329513, 0.00332667, 0.00335284, 0.00337079, 0.00338171", \
            "0.0033403, 0.00322301, 0.0032511, 0.00328164, 0.00331081, 0.00333276, 0.00334768", \
            "0.00368179, 0.0033415, 0.00333659, 0.00334713, 0.0033663, 0.00338525, 0.00340117", \
            "0.00472822, 0.00390594, 0.00382902, 0.00378156, 0.00375873, 0.00375268, 0.0037546", \
            "0.00717808, 0.0055378, 0.00530089, 0.00511442, 0.00497459, 0.00487854, 0.00481946" \
          );
        }
      }
    }
  }
}

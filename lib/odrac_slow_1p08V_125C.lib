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
    area : 38.7072;
    cell_footprint : cms_wtx;
    dont_use : true;
    cell_leakage_power : 2.04956e+07;
    leakage_power () {
      value : 2.12545e+07;
      when : "!A";
    }
    leakage_power () {
      value : 1.97368e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00222055;
      rise_capacitance : 0.00222045;
      fall_capacitance : 0.00222064;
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
            "0.230069, 0.283671, 0.313562, 0.358409, 0.429131, 0.544104, 0.734346", \
            "0.266132, 0.31979, 0.349776, 0.394548, 0.465268, 0.580208, 0.770474", \
            "0.302166, 0.355841, 0.385826, 0.430686, 0.501495, 0.616484, 0.806669", \
            "0.375257, 0.428657, 0.45872, 0.503564, 0.574419, 0.689508, 0.879839", \
            "0.508179, 0.563821, 0.59463, 0.63999, 0.710744, 0.825541, 1.01557", \
            "0.702328, 0.756111, 0.790348, 0.841928, 0.918035, 1.03381, 1.22307", \
            "0.985146, 1.03548, 1.06855, 1.12075, 1.2035, 1.32881, 1.5201" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.177538, 0.232722, 0.279187, 0.361669, 0.50471, 0.745058, 1.16038", \
            "0.177357, 0.232488, 0.278884, 0.361198, 0.504338, 0.744737, 1.16004", \
            "0.177722, 0.232926, 0.27919, 0.361348, 0.504414, 0.744754, 1.16003", \
            "0.179124, 0.234285, 0.280365, 0.362167, 0.50485, 0.744977, 1.1601", \
            "0.19956, 0.24879, 0.29262, 0.37143, 0.51066, 0.74771, 1.16114", \
            "0.24962, 0.29094, 0.32996, 0.40298, 0.53553, 0.76523, 1.16979", \
            "0.28569, 0.34377, 0.38534, 0.45436, 0.57678, 0.79672, 1.19251" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.204794, 0.249716, 0.275879, 0.315419, 0.377264, 0.476423, 0.639092", \
            "0.240032, 0.285029, 0.311345, 0.350851, 0.412665, 0.51181, 0.674373", \
            "0.275096, 0.320121, 0.346409, 0.385925, 0.44781, 0.546882, 0.709614", \
            "0.344826, 0.389538, 0.415886, 0.455584, 0.517579, 0.616876, 0.779532", \
            "0.460011, 0.50681, 0.534108, 0.57525, 0.637901, 0.737175, 0.899794", \
            "0.616609, 0.663072, 0.692459, 0.73701, 0.804024, 0.905895, 1.06867", \
            "0.816693, 0.863172, 0.892951, 0.938806, 1.01021, 1.11902, 1.28567" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157177, 0.208828, 0.250427, 0.322316, 0.444049, 0.650364, 1.01289", \
            "0.156591, 0.20815, 0.249746, 0.321813, 0.443599, 0.649902, 1.01247", \
            "0.15708, 0.208507, 0.25002, 0.322001, 0.443745, 0.649917, 1.01247", \
            "0.159394, 0.210141, 0.251411, 0.322901, 0.444383, 0.650215, 1.01263", \
            "0.182185, 0.22706, 0.26554, 0.33379, 0.45173, 0.65464, 1.01466", \
            "0.2194, 0.26137, 0.29721, 0.36067, 0.47282, 0.67018, 1.02386", \
            "0.25736, 0.3066, 0.34379, 0.40513, 0.51015, 0.69947, 1.04393" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0160707, 0.0154671, 0.0150475, 0.0143504, 0.0131901, 0.0112811, 0.00814846", \
            "0.0160142, 0.0154097, 0.014989, 0.014299, 0.0131396, 0.0112296, 0.00809902", \
            "0.0160033, 0.0153997, 0.0149811, 0.0142881, 0.0131277, 0.0112217, 0.00809208", \
            "0.0160299, 0.0154033, 0.0149817, 0.0142947, 0.0131413, 0.0112403, 0.00811571", \
            "0.0162257, 0.0155281, 0.0150825, 0.0143674, 0.0132061, 0.0113041, 0.00818147", \
            "0.0169237, 0.0160901, 0.0155935, 0.0148295, 0.0136191, 0.0116811, 0.00853748", \
            "0.0184747, 0.0175081, 0.0169335, 0.0160705, 0.0147571, 0.0127241, 0.0095055" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181411, 0.017612, 0.0172265, 0.0165712, 0.0154605, 0.0136133, 0.0105683", \
            "0.0179866, 0.0174546, 0.0170671, 0.0164108, 0.0153001, 0.0134559, 0.0104129", \
            "0.0178667, 0.0173357, 0.0169471, 0.0162978, 0.0151891, 0.0133449, 0.0103019", \
            "0.0176483, 0.0170993, 0.0167138, 0.0160645, 0.0149667, 0.0131275, 0.0100925", \
            "0.0174831, 0.016855, 0.0164475, 0.0157842, 0.0146755, 0.0128393, 0.00980631", \
            "0.0175931, 0.0168451, 0.0163885, 0.0156712, 0.0145235, 0.0126563, 0.00960732", \
            "0.0183491, 0.0174541, 0.0169216, 0.0161183, 0.0148785, 0.0129323, 0.00981834" \
          );
        }
      }
    }
  }
  cell (cms_otx_1) {
    area : 41.9328;
    cell_footprint : cms_otx;
    dont_use : true;
    cell_leakage_power : 2.2563e+07;
    leakage_power () {
      value : 2.31508e+07;
      when : "!A";
    }
    leakage_power () {
      value : 2.19752e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0130246;
      rise_capacitance : 0.0130063;
      fall_capacitance : 0.0130429;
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
            "0.182692, 0.200852, 0.210426, 0.223704, 0.242208, 0.268125, 0.30509", \
            "0.21147, 0.229268, 0.238851, 0.252125, 0.270605, 0.296551, 0.333659", \
            "0.235885, 0.252583, 0.261937, 0.275195, 0.29372, 0.319652, 0.356815", \
            "0.279703, 0.295831, 0.304696, 0.317155, 0.335402, 0.361782, 0.39944", \
            "0.324012, 0.344401, 0.355683, 0.371532, 0.393367, 0.422888, 0.463532", \
            "0.360046, 0.383329, 0.396752, 0.415761, 0.442038, 0.478155, 0.527391", \
            "0.360261, 0.387342, 0.403221, 0.425963, 0.457637, 0.50024, 0.557581" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033844, 0.044438, 0.050762, 0.060211, 0.074547, 0.096485, 0.131133", \
            "0.031934, 0.043203, 0.049712, 0.059431, 0.074047, 0.09627, 0.131164", \
            "0.029702, 0.040998, 0.047925, 0.058015, 0.073063, 0.095619, 0.130781", \
            "0.03558, 0.042886, 0.047964, 0.057414, 0.072508, 0.095568, 0.131345", \
            "0.057659, 0.065494, 0.070579, 0.078928, 0.091136, 0.110331, 0.144695", \
            "0.08424, 0.09167, 0.09684, 0.10568, 0.12025, 0.14246, 0.17688", \
            "0.12867, 0.13279, 0.13729, 0.14496, 0.15821, 0.18038, 0.21726" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22963, 0.256513, 0.269721, 0.286612, 0.308048, 0.334784, 0.368713", \
            "0.261333, 0.286583, 0.299317, 0.315672, 0.336403, 0.362917, 0.396716", \
            "0.292218, 0.316118, 0.328151, 0.344008, 0.364282, 0.389987, 0.423295", \
            "0.348704, 0.369727, 0.380508, 0.394785, 0.413766, 0.43838, 0.470574", \
            "0.428049, 0.44775, 0.458034, 0.472048, 0.490913, 0.515569, 0.548307", \
            "0.518247, 0.539525, 0.550966, 0.566437, 0.586714, 0.613138, 0.648008", \
            "0.627746, 0.652778, 0.666788, 0.686196, 0.712114, 0.74591, 0.787999" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.092103, 0.093949, 0.095225, 0.097299, 0.101002, 0.108797, 0.124215", \
            "0.084983, 0.086761, 0.088209, 0.091208, 0.096555, 0.105812, 0.122653", \
            "0.0776, 0.07927, 0.081526, 0.085076, 0.091378, 0.10186, 0.119754", \
            "0.060107, 0.063998, 0.067185, 0.072255, 0.080718, 0.093632, 0.113363", \
            "0.045811, 0.05275, 0.05745, 0.06454, 0.07498, 0.09024, 0.11159", \
            "0.05275, 0.05951, 0.06402, 0.07051, 0.08038, 0.09497, 0.11791", \
            "0.07917, 0.08562, 0.08996, 0.09668, 0.10734, 0.12247, 0.14372" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0542146, 0.0577891, 0.0599775, 0.0631389, 0.0673076, 0.0718244, 0.0752764", \
            "0.0539825, 0.0575529, 0.0597493, 0.0629277, 0.0671354, 0.0717142, 0.0752562", \
            "0.0541698, 0.0577072, 0.0598957, 0.0630781, 0.0673018, 0.0719126, 0.0755055", \
            "0.055189, 0.0584794, 0.0605929, 0.0637053, 0.067912, 0.0725367, 0.0761707", \
            "0.0595738, 0.0618192, 0.0635037, 0.0661791, 0.0699758, 0.0743505, 0.0778905", \
            "0.072823, 0.0732444, 0.0738238, 0.0750283, 0.0771789, 0.0800377, 0.0824897", \
            "0.0997193, 0.0988867, 0.0984022, 0.0978096, 0.0972493, 0.0967771, 0.095899" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0664228, 0.072773, 0.0766503, 0.0822858, 0.0899241, 0.0988512, 0.107037", \
            "0.0663347, 0.0726538, 0.0765131, 0.0821306, 0.0897519, 0.098655, 0.106794", \
            "0.066827, 0.0731321, 0.0769985, 0.082614, 0.0902482, 0.0991934, 0.107336", \
            "0.0683962, 0.0746453, 0.0784837, 0.0841152, 0.0918304, 0.100881, 0.109101", \
            "0.069877, 0.0761771, 0.0800735, 0.085833, 0.0937842, 0.103208, 0.11182", \
            "0.0713442, 0.0771643, 0.0808887, 0.0864791, 0.0942614, 0.103569, 0.112381", \
            "0.0756785, 0.0802956, 0.083436, 0.0883335, 0.0954807, 0.104465, 0.113545" \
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

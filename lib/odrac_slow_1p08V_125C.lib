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
    cell_leakage_power : 2.0496e+07;
    leakage_power () {
      value : 2.12549e+07;
      when : "!A";
    }
    leakage_power () {
      value : 1.97371e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00222051;
      rise_capacitance : 0.00222042;
      fall_capacitance : 0.00222059;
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
            "0.230262, 0.28381, 0.313694, 0.35854, 0.429277, 0.544272, 0.73454", \
            "0.266323, 0.319936, 0.349907, 0.394685, 0.465409, 0.58037, 0.770668", \
            "0.302374, 0.355979, 0.385961, 0.430822, 0.50164, 0.616649, 0.806864", \
            "0.375447, 0.428803, 0.458853, 0.503695, 0.574561, 0.689672, 0.880034", \
            "0.508392, 0.563972, 0.594769, 0.640124, 0.710888, 0.825708, 1.01576", \
            "0.702503, 0.75628, 0.790525, 0.842089, 0.918195, 1.03398, 1.22327", \
            "0.985341, 1.03566, 1.06873, 1.12093, 1.20369, 1.329, 1.5203" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.178741, 0.233996, 0.280568, 0.36325, 0.506831, 0.748598, 1.15956", \
            "0.178504, 0.23371, 0.280208, 0.362748, 0.50641, 0.748146, 1.15924", \
            "0.178882, 0.234193, 0.280614, 0.362918, 0.506501, 0.748193, 1.15923", \
            "0.180262, 0.235494, 0.281706, 0.363701, 0.506957, 0.748387, 1.15931", \
            "0.20071, 0.2501, 0.29408, 0.37298, 0.51275, 0.7512, 1.16034", \
            "0.25128, 0.29236, 0.33141, 0.4045, 0.53768, 0.76865, 1.16896", \
            "0.28856, 0.34574, 0.38707, 0.45604, 0.5791, 0.80014, 1.19162" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.204986, 0.249893, 0.276051, 0.315603, 0.377475, 0.476679, 0.639406", \
            "0.24023, 0.285211, 0.311523, 0.351037, 0.412877, 0.512066, 0.67469", \
            "0.275294, 0.320301, 0.346587, 0.386113, 0.448022, 0.547132, 0.70993", \
            "0.345033, 0.389704, 0.416069, 0.455775, 0.517794, 0.617133, 0.77985", \
            "0.460235, 0.50701, 0.534307, 0.575456, 0.638123, 0.737438, 0.900109", \
            "0.61684, 0.663281, 0.692694, 0.737246, 0.804263, 0.906158, 1.06899", \
            "0.816972, 0.863418, 0.893208, 0.939065, 1.01049, 1.11931, 1.28599" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158727, 0.210328, 0.251997, 0.324162, 0.447032, 0.65387, 1.01189", \
            "0.158179, 0.209689, 0.251351, 0.323563, 0.446578, 0.653416, 1.0115", \
            "0.158662, 0.210054, 0.251624, 0.323753, 0.446689, 0.653441, 1.01152", \
            "0.160812, 0.211546, 0.252969, 0.324694, 0.447226, 0.653739, 1.01167", \
            "0.18376, 0.22856, 0.26709, 0.33559, 0.45471, 0.65812, 1.01368", \
            "0.22131, 0.26305, 0.29892, 0.3626, 0.47589, 0.67353, 1.02288", \
            "0.25999, 0.30881, 0.34597, 0.40757, 0.51356, 0.70236, 1.04295" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0205612, 0.0199353, 0.0194965, 0.018766, 0.017549, 0.0155519, 0.0122935", \
            "0.0205037, 0.0198768, 0.019438, 0.0187126, 0.0174975, 0.0155005, 0.012244", \
            "0.0204928, 0.0198668, 0.019429, 0.0187016, 0.0174855, 0.0154925, 0.0122371", \
            "0.0205183, 0.0198704, 0.0194305, 0.0187091, 0.0175001, 0.015511, 0.0122616", \
            "0.0207129, 0.019993, 0.0195291, 0.0187827, 0.0175636, 0.0155746, 0.0123272", \
            "0.0213915, 0.0205446, 0.0200318, 0.0192373, 0.0179733, 0.0159512, 0.0126818", \
            "0.0229158, 0.0219339, 0.0213471, 0.0204606, 0.0191006, 0.0169915, 0.0136501" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227468, 0.0222033, 0.0218045, 0.0211257, 0.0199751, 0.0180635, 0.0149221", \
            "0.0225933, 0.0220489, 0.021646, 0.0209662, 0.0198136, 0.017905, 0.0147656", \
            "0.0224724, 0.0219309, 0.021525, 0.0208532, 0.0197036, 0.017795, 0.0146536", \
            "0.0222539, 0.0216904, 0.0212926, 0.0206188, 0.0194792, 0.0175755, 0.0144441", \
            "0.0220855, 0.021444, 0.0210242, 0.0203373, 0.0191878, 0.0172881, 0.0141587", \
            "0.0221811, 0.0214226, 0.0209548, 0.020218, 0.0190304, 0.0171038, 0.0139584", \
            "0.0229254, 0.0220179, 0.0214731, 0.0206503, 0.0193737, 0.0173701, 0.0141647" \
          );
        }
      }
    }
  }
  cell (cms_otx_1) {
    area : 45.1584;
    cell_footprint : cms_otx;
    dont_use : true;
    cell_leakage_power : 2.51416e+07;
    leakage_power () {
      value : 2.60571e+07;
      when : "!A";
    }
    leakage_power () {
      value : 2.42262e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0130453;
      rise_capacitance : 0.0130268;
      fall_capacitance : 0.0130637;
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
            "0.181168, 0.198507, 0.207791, 0.220697, 0.238834, 0.264322, 0.300821", \
            "0.209075, 0.225939, 0.235199, 0.248125, 0.266214, 0.29168, 0.328308", \
            "0.232945, 0.248775, 0.257719, 0.270559, 0.288703, 0.314214, 0.350913", \
            "0.275299, 0.291236, 0.299839, 0.312053, 0.329752, 0.355678, 0.392975", \
            "0.318071, 0.337811, 0.348847, 0.36467, 0.386347, 0.415777, 0.456146", \
            "0.352183, 0.375017, 0.388069, 0.406724, 0.432701, 0.468451, 0.517459", \
            "0.349009, 0.375764, 0.391265, 0.413748, 0.444872, 0.487117, 0.543988" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033018, 0.043465, 0.049722, 0.059131, 0.073361, 0.095195, 0.129743", \
            "0.030914, 0.042044, 0.04855, 0.058188, 0.072722, 0.094875, 0.129669", \
            "0.029173, 0.039913, 0.046752, 0.056791, 0.071742, 0.094278, 0.129387", \
            "0.036795, 0.043458, 0.048424, 0.057002, 0.071814, 0.094613, 0.130244", \
            "0.057778, 0.065786, 0.071246, 0.079395, 0.091658, 0.110744, 0.144438", \
            "0.084, 0.09115, 0.09686, 0.10534, 0.11956, 0.14229, 0.17676", \
            "0.12708, 0.13192, 0.13612, 0.14393, 0.15687, 0.17918, 0.21579" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22679, 0.249334, 0.260546, 0.275474, 0.294693, 0.319254, 0.351171", \
            "0.257269, 0.278947, 0.289794, 0.304194, 0.322998, 0.347397, 0.379157", \
            "0.287393, 0.307779, 0.31806, 0.332033, 0.350376, 0.37427, 0.405632", \
            "0.341536, 0.359851, 0.369483, 0.382338, 0.399756, 0.422622, 0.453039", \
            "0.418797, 0.436831, 0.446425, 0.459487, 0.47714, 0.500569, 0.532061", \
            "0.510911, 0.531268, 0.542288, 0.557521, 0.577613, 0.603807, 0.638199", \
            "0.623593, 0.648614, 0.662404, 0.68192, 0.708179, 0.742228, 0.784914" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.078128, 0.078733, 0.079769, 0.082216, 0.087079, 0.09659, 0.113838", \
            "0.070952, 0.072175, 0.073989, 0.077509, 0.083869, 0.094529, 0.112485", \
            "0.063909, 0.065793, 0.067962, 0.072354, 0.079657, 0.091486, 0.110272", \
            "0.048982, 0.053592, 0.056894, 0.062573, 0.071257, 0.084783, 0.105483", \
            "0.041321, 0.047918, 0.05233, 0.05931, 0.06966, 0.08485, 0.10651", \
            "0.05198, 0.05885, 0.06325, 0.07004, 0.07955, 0.09388, 0.11615", \
            "0.07986, 0.08627, 0.0902, 0.09763, 0.10831, 0.12291, 0.14417" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0495028, 0.0523751, 0.0538748, 0.0557014, 0.0574389, 0.0581671, 0.0567741", \
            "0.0493004, 0.0521697, 0.0536734, 0.055513, 0.0572775, 0.0580317, 0.0566717", \
            "0.0495051, 0.0523345, 0.0538331, 0.0556737, 0.0574392, 0.0582044, 0.0568444", \
            "0.0505035, 0.0530588, 0.0544704, 0.056235, 0.0579536, 0.0587137, 0.0573437", \
            "0.0545339, 0.0560082, 0.0569679, 0.0582875, 0.059644, 0.0601842, 0.0587432", \
            "0.0669321, 0.0666024, 0.066491, 0.0663976, 0.0661942, 0.0653473, 0.0629353", \
            "0.0866513, 0.0863156, 0.0857912, 0.0847929, 0.0830754, 0.0802466, 0.0756425" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0675336, 0.0731507, 0.0764442, 0.0810245, 0.0867902, 0.0926876, 0.096723", \
            "0.0675342, 0.0731313, 0.0764057, 0.0809551, 0.0866777, 0.0925492, 0.0965676", \
            "0.068079, 0.073685, 0.0769635, 0.0815358, 0.0872855, 0.0931549, 0.0971333", \
            "0.0695293, 0.0751153, 0.0784158, 0.0830361, 0.0888928, 0.0948342, 0.0987456", \
            "0.0701578, 0.0758078, 0.0791923, 0.0839706, 0.0900753, 0.0963507, 0.100552", \
            "0.0708109, 0.0758139, 0.0789324, 0.0834187, 0.0891954, 0.0952418, 0.0994612", \
            "0.0737241, 0.0773431, 0.0796866, 0.0832119, 0.0880416, 0.09348, 0.0978554" \
          );
        }
      }
    }
  }
  cell (cms_rx_1) {
    area : 17.7408;
    cell_footprint : cms_rx;
    dont_use : true;
    cell_leakage_power : 1.45304e+07;
    leakage_power () {
      value : 1.43966e+07;
      when : "!A";
    }
    leakage_power () {
      value : 1.46643e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0178087;
      rise_capacitance : 0.0178852;
      fall_capacitance : 0.0177323;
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
            "0.514489, 0.6276, 0.702935, 0.827297, 1.03539, 1.38211, 1.95993", \
            "0.524101, 0.637331, 0.712694, 0.837004, 1.04509, 1.39175, 1.96956", \
            "0.539364, 0.652521, 0.727871, 0.852256, 1.06032, 1.40702, 1.9848", \
            "0.57985, 0.693005, 0.768354, 0.892731, 1.10081, 1.44747, 2.02529", \
            "0.679813, 0.793088, 0.868478, 0.992809, 1.20086, 1.54753, 2.12534", \
            "0.85144, 0.966132, 1.04142, 1.16577, 1.37384, 1.72052, 2.29833", \
            "1.08209, 1.20046, 1.27562, 1.3998, 1.6078, 1.95448, 2.5323" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030683, 0.177207, 0.284429, 0.462178, 0.759918, 1.25629, 2.08358", \
            "0.030821, 0.177504, 0.284898, 0.462334, 0.760115, 1.25638, 2.08354", \
            "0.030819, 0.177768, 0.284713, 0.462343, 0.760127, 1.25634, 2.08354", \
            "0.030833, 0.177787, 0.284723, 0.46232, 0.7601, 1.25639, 2.08353", \
            "0.03117, 0.17752, 0.28485, 0.46247, 0.76011, 1.25635, 2.08354", \
            "0.03519, 0.17784, 0.28476, 0.46246, 0.76009, 1.25639, 2.08353", \
            "0.04282, 0.17925, 0.28562, 0.46256, 0.76017, 1.25639, 2.08354" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.486666, 0.61839, 0.706266, 0.851356, 1.09405, 1.49845, 2.17237", \
            "0.49397, 0.625808, 0.713703, 0.858724, 1.10133, 1.50571, 2.17962", \
            "0.506002, 0.637812, 0.725707, 0.870757, 1.11336, 1.51775, 2.19165", \
            "0.540167, 0.672006, 0.759902, 0.904918, 1.14755, 1.55192, 2.22583", \
            "0.624271, 0.756257, 0.844142, 0.989145, 1.23176, 1.63618, 2.3101", \
            "0.741612, 0.874962, 0.962844, 1.10786, 1.3504, 1.75478, 2.4287", \
            "0.864684, 1.00099, 1.08878, 1.23365, 1.47613, 1.88051, 2.55434" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031359, 0.195279, 0.313379, 0.509089, 0.836841, 1.38318, 2.29378", \
            "0.03134, 0.195739, 0.313711, 0.509343, 0.836961, 1.38326, 2.29379", \
            "0.031342, 0.195753, 0.313764, 0.509313, 0.836998, 1.38323, 2.29379", \
            "0.031349, 0.195878, 0.31372, 0.509268, 0.83695, 1.38326, 2.29379", \
            "0.03198, 0.19579, 0.31369, 0.50929, 0.83701, 1.38325, 2.29379", \
            "0.03612, 0.19643, 0.31394, 0.5093, 0.83703, 1.38327, 2.29379", \
            "0.04314, 0.19782, 0.31469, 0.50961, 0.83705, 1.38328, 2.29378" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00641538, 0.00661652, 0.00664558, 0.00666812, 0.00667958, 0.00668666, 0.00669014", \
            "0.00637671, 0.00654976, 0.00659381, 0.00662036, 0.00663581, 0.0066439, 0.00664837", \
            "0.00636519, 0.00653844, 0.0065825, 0.00660904, 0.00662349, 0.00663258, 0.00663706", \
            "0.00640901, 0.00658236, 0.00662541, 0.00665296, 0.00666741, 0.0066755, 0.00668098", \
            "0.0066942, 0.00686275, 0.0069108, 0.00693735, 0.0069528, 0.00696189, 0.00696736", \
            "0.00756092, 0.00770197, 0.00775902, 0.00779857, 0.00782002, 0.00783311, 0.00784059", \
            "0.00964037, 0.00975542, 0.00981847, 0.00986102, 0.00988747, 0.00990556, 0.00991903" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00801613, 0.00825267, 0.00828463, 0.00830696, 0.00832279, 0.00833116, 0.00833512", \
            "0.00795736, 0.0081949, 0.00822487, 0.00824819, 0.00826302, 0.00827139, 0.00827535", \
            "0.00792305, 0.00816059, 0.00819055, 0.00821288, 0.0082277, 0.00823608, 0.00824004", \
            "0.00793497, 0.00817151, 0.00820247, 0.0082248, 0.00823962, 0.008248, 0.00825196", \
            "0.00817735, 0.00840989, 0.00844286, 0.00846818, 0.00848501, 0.00849339, 0.00849835", \
            "0.00899358, 0.00921212, 0.00925108, 0.00928041, 0.00930123, 0.00931461, 0.00932157", \
            "0.01106, 0.0112526, 0.0112975, 0.0113339, 0.0113617, 0.0113801, 0.01139" \
          );
        }
      }
    }
  }
}

/* ==========================================================================
   odrac_typ_1p20V_25C.lib  Odrac cells at typ_1p20V_25C
   Written by odrac/char from ngspice runs on the netlists of signoff extract.
   Delay and slew of a reduced-swing pin are taken at the library's
   thresholds as a share of that pin's own settled swing.
   ========================================================================== */
library (odrac_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  default_operating_conditions : "odrac_typ_1p20V_25C";
  operating_conditions (odrac_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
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
    cell_leakage_power : 260.99;
    leakage_power () {
      value : 287.34;
      when : "!A";
    }
    leakage_power () {
      value : 234.64;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00206264;
      rise_capacitance : 0.00206276;
      fall_capacitance : 0.00206252;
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
            "0.14134, 0.201258, 0.240098, 0.30396, 0.410753, 0.588687, 0.885227", \
            "0.174149, 0.234071, 0.272917, 0.336794, 0.443632, 0.621558, 0.918075", \
            "0.199801, 0.259732, 0.298576, 0.362458, 0.469291, 0.647217, 0.943745", \
            "0.237652, 0.297582, 0.336425, 0.400349, 0.507193, 0.685103, 0.981613", \
            "0.292519, 0.352462, 0.391304, 0.455277, 0.562048, 0.739982, 1.03652", \
            "0.372215, 0.432232, 0.471114, 0.535116, 0.641926, 0.819856, 1.11638", \
            "0.487969, 0.548395, 0.587319, 0.651279, 0.758156, 0.936095, 1.23264" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016709, 0.09412, 0.149628, 0.241937, 0.396927, 0.655437, 1.08634", \
            "0.01671, 0.094331, 0.150211, 0.24225, 0.397217, 0.655632, 1.08645", \
            "0.01663, 0.094344, 0.150229, 0.242271, 0.397221, 0.655638, 1.08645", \
            "0.016701, 0.09435, 0.150029, 0.242195, 0.397135, 0.655611, 1.08644", \
            "0.016754, 0.094307, 0.150205, 0.242314, 0.397156, 0.65562, 1.0864", \
            "0.01711, 0.09419, 0.15009, 0.24246, 0.39713, 0.65563, 1.08644", \
            "0.01793, 0.09459, 0.15035, 0.24227, 0.39711, 0.65564, 1.08645" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.171645, 0.2285, 0.260923, 0.313289, 0.400409, 0.545436, 0.787043", \
            "0.20244, 0.259286, 0.291731, 0.34414, 0.43128, 0.576277, 0.817872", \
            "0.224374, 0.281213, 0.31366, 0.366063, 0.453211, 0.598204, 0.839798", \
            "0.254037, 0.310869, 0.343327, 0.39576, 0.482892, 0.62788, 0.869475", \
            "0.292602, 0.34949, 0.381929, 0.43435, 0.521465, 0.666467, 0.908079", \
            "0.33994, 0.396925, 0.429372, 0.481839, 0.568977, 0.713978, 0.955562", \
            "0.392124, 0.449431, 0.481967, 0.534421, 0.62158, 0.76659, 1.00818" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020051, 0.078068, 0.118775, 0.187729, 0.304727, 0.500691, 0.827619", \
            "0.019999, 0.078213, 0.119297, 0.188382, 0.305063, 0.500962, 0.827766", \
            "0.020007, 0.078227, 0.119245, 0.188366, 0.305114, 0.500967, 0.82778", \
            "0.020059, 0.078183, 0.119343, 0.188373, 0.305091, 0.500921, 0.827798", \
            "0.020109, 0.078217, 0.119336, 0.188021, 0.305032, 0.50093, 0.82779", \
            "0.0203, 0.07832, 0.119, 0.1884, 0.30507, 0.50088, 0.82773", \
            "0.02073, 0.07858, 0.11949, 0.18847, 0.30501, 0.50095, 0.8278" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0133542, 0.0137485, 0.0138183, 0.01385, 0.0138638, 0.0138675, 0.0138669", \
            "0.0131176, 0.0134681, 0.0134829, 0.013566, 0.0136048, 0.0136184, 0.0136239", \
            "0.0130976, 0.0134458, 0.0134605, 0.0135439, 0.0135837, 0.0135984, 0.0136039", \
            "0.0131841, 0.013531, 0.0135512, 0.0136249, 0.0136687, 0.0136853, 0.0136908", \
            "0.0135227, 0.0138645, 0.013939, 0.0139397, 0.0139965, 0.0140212, 0.0140297", \
            "0.014455, 0.0147666, 0.0147809, 0.0148835, 0.0149413, 0.0149509, 0.0149634", \
            "0.0166454, 0.0169276, 0.0169443, 0.0170529, 0.0171157, 0.0171484, 0.0171609" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161364, 0.0165311, 0.0165852, 0.0166179, 0.0166384, 0.0166485, 0.0166533", \
            "0.0159308, 0.0163282, 0.0163809, 0.0164127, 0.016432, 0.0164426, 0.016447", \
            "0.0159282, 0.0163239, 0.0163772, 0.0164098, 0.0164296, 0.0164409, 0.0164454", \
            "0.0160451, 0.0164385, 0.0164936, 0.016526, 0.0165466, 0.016557, 0.0165623", \
            "0.016426, 0.0168123, 0.0168686, 0.0169014, 0.016925, 0.0169371, 0.0169429", \
            "0.0173926, 0.0177677, 0.0178265, 0.0178649, 0.0178897, 0.0179045, 0.0179119", \
            "0.0196005, 0.019956, 0.02002, 0.0200645, 0.0200941, 0.0201165, 0.0201257" \
          );
        }
      }
    }
  }
  cell (dlyp4_1) {
    area : 106.445;
    cell_footprint : "dlyp4";
    cell_leakage_power : 399.558;
    leakage_power () {
      value : 403.261;
      when : "!A&!S0&!S1";
    }
    leakage_power () {
      value : 415.723;
      when : "!A&!S0&S1";
    }
    leakage_power () {
      value : 428.184;
      when : "!A&S0&!S1";
    }
    leakage_power () {
      value : 440.646;
      when : "!A&S0&S1";
    }
    leakage_power () {
      value : 358.47;
      when : "A&!S0&!S1";
    }
    leakage_power () {
      value : 370.932;
      when : "A&!S0&S1";
    }
    leakage_power () {
      value : 383.394;
      when : "A&S0&!S1";
    }
    leakage_power () {
      value : 395.855;
      when : "A&S0&S1";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00257149;
      rise_capacitance : 0.00257158;
      fall_capacitance : 0.00257141;
      max_transition : 2.5074;
    }
    pin (S0) {
      direction : input;
      capacitance : 0.00776989;
      rise_capacitance : 0.00777027;
      fall_capacitance : 0.00776952;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0013754, -0.00162205, -0.00161896, -0.00146867, -0.00101188, 0.000130885, 0.00273117" \
          );
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0103436, 0.0101196, 0.0101638, 0.0103372, 0.0108008, 0.0119119, 0.0144311" \
          );
        }
      }
    }
    pin (S1) {
      direction : input;
      capacitance : 0.00296527;
      rise_capacitance : 0.0029656;
      fall_capacitance : 0.00296495;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000258438, 0.00012366, 0.000122441, 0.000197185, 0.000431252, 0.00101628, 0.0023323" \
          );
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00388117, 0.00375527, 0.00377543, 0.00385925, 0.004095, 0.00465891, 0.00593743" \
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
            "0.345385, 0.439165, 0.488051, 0.560922, 0.676135, 0.862503, 1.16977", \
            "0.374355, 0.468112, 0.51698, 0.589799, 0.705013, 0.891371, 1.19861", \
            "0.402776, 0.496528, 0.54535, 0.618095, 0.733238, 0.919543, 1.22678", \
            "0.457563, 0.551351, 0.600073, 0.672717, 0.78769, 0.97394, 1.28115", \
            "0.5554, 0.64965, 0.698455, 0.771122, 0.88611, 1.07229, 1.37948", \
            "0.69688, 0.797706, 0.848787, 0.92368, 1.04025, 1.22685, 1.53385", \
            "0.879974, 0.992439, 1.04797, 1.12798, 1.24851, 1.43719, 1.74474" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.065666, 0.147604, 0.20106, 0.29009, 0.441758, 0.700769, 1.13818", \
            "0.065857, 0.147553, 0.201018, 0.2903, 0.441976, 0.70084, 1.13824", \
            "0.066135, 0.147503, 0.200733, 0.290047, 0.44173, 0.700744, 1.13821", \
            "0.066591, 0.147502, 0.20061, 0.2898, 0.441537, 0.700684, 1.13822", \
            "0.06855, 0.14865, 0.20158, 0.2905, 0.44195, 0.7008, 1.13825", \
            "0.07696, 0.15931, 0.21211, 0.29939, 0.44816, 0.70397, 1.13921", \
            "0.09163, 0.18014, 0.23376, 0.31909, 0.46395, 0.71424, 1.14447" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.37992, 0.458866, 0.493667, 0.539805, 0.603779, 0.695845, 0.832861", \
            "0.412712, 0.4916, 0.526394, 0.572537, 0.636493, 0.728572, 0.865616", \
            "0.445181, 0.523896, 0.558662, 0.604818, 0.668731, 0.76076, 0.897778", \
            "0.508105, 0.586415, 0.621084, 0.667283, 0.731078, 0.822957, 0.959887", \
            "0.620417, 0.698827, 0.733535, 0.779826, 0.843676, 0.935582, 1.07254", \
            "0.791837, 0.874295, 0.910557, 0.958335, 1.02403, 1.11772, 1.25586", \
            "1.03607, 1.12589, 1.16489, 1.21593, 1.28593, 1.38431, 1.5269" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.093046, 0.133496, 0.156154, 0.19165, 0.248563, 0.341194, 0.495069", \
            "0.093098, 0.133459, 0.156108, 0.191606, 0.248993, 0.341592, 0.495327", \
            "0.093225, 0.133345, 0.156001, 0.191544, 0.248877, 0.341355, 0.495214", \
            "0.093825, 0.133121, 0.15578, 0.191244, 0.248436, 0.340893, 0.49481", \
            "0.09604, 0.13424, 0.1567, 0.19191, 0.24894, 0.34112, 0.4949", \
            "0.106, 0.14382, 0.16586, 0.20059, 0.25683, 0.34771, 0.49952", \
            "0.12371, 0.16182, 0.18401, 0.21909, 0.27529, 0.36592, 0.5158" \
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
            "0.469516, 0.561394, 0.609413, 0.682347, 0.797548, 0.983871, 1.29111", \
            "0.499207, 0.591084, 0.639104, 0.712087, 0.827315, 1.01363, 1.32085", \
            "0.526974, 0.618851, 0.666871, 0.739854, 0.855082, 1.0414, 1.34862", \
            "0.568213, 0.660088, 0.708112, 0.781092, 0.896321, 1.08264, 1.38985", \
            "0.622454, 0.714348, 0.762359, 0.83534, 0.950594, 1.13688, 1.44408", \
            "0.68963, 0.781555, 0.829537, 0.902494, 1.01773, 1.20403, 1.51123", \
            "0.765904, 0.857841, 0.905821, 0.978741, 1.09397, 1.28027, 1.5875" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.066794, 0.145459, 0.199299, 0.289155, 0.44181, 0.700778, 1.13816", \
            "0.066791, 0.145531, 0.19973, 0.289465, 0.4421, 0.700885, 1.13821", \
            "0.066787, 0.145531, 0.199734, 0.289468, 0.442103, 0.700887, 1.13821", \
            "0.066805, 0.145528, 0.199729, 0.289455, 0.4421, 0.70089, 1.13822", \
            "0.06683, 0.14542, 0.19972, 0.28963, 0.4421, 0.70098, 1.13824", \
            "0.06691, 0.14543, 0.19972, 0.28939, 0.44206, 0.70096, 1.13823", \
            "0.06701, 0.14557, 0.1997, 0.28943, 0.44203, 0.70089, 1.13821" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.52094, 0.598363, 0.632357, 0.678468, 0.7431, 0.835669, 0.972884", \
            "0.553462, 0.630914, 0.664904, 0.711013, 0.775683, 0.868305, 1.00553", \
            "0.585243, 0.662689, 0.696677, 0.742794, 0.807463, 0.900085, 1.03731", \
            "0.63631, 0.713766, 0.747751, 0.793862, 0.85853, 0.951147, 1.08837", \
            "0.708543, 0.785994, 0.819975, 0.866081, 0.930741, 1.02336, 1.16058", \
            "0.810584, 0.888026, 0.922003, 0.968101, 1.03275, 1.12531, 1.26255", \
            "0.955803, 1.03323, 1.06719, 1.11327, 1.1779, 1.27049, 1.4077" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.094393, 0.132, 0.15509, 0.191561, 0.249677, 0.342782, 0.49601", \
            "0.094413, 0.132136, 0.155343, 0.19209, 0.250188, 0.343276, 0.496375", \
            "0.094415, 0.132123, 0.155312, 0.192085, 0.250177, 0.343264, 0.496365", \
            "0.094434, 0.132132, 0.155339, 0.19217, 0.25023, 0.3433, 0.49636", \
            "0.09445, 0.13212, 0.15532, 0.19206, 0.25014, 0.34324, 0.49635", \
            "0.09452, 0.13212, 0.15529, 0.19169, 0.2501, 0.34319, 0.49629", \
            "0.09459, 0.1321, 0.15526, 0.19202, 0.25008, 0.34317, 0.49631" \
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
            "0.567984, 0.662747, 0.711134, 0.783694, 0.898121, 1.08384, 1.39078", \
            "0.59973, 0.694726, 0.743171, 0.815758, 0.930091, 1.11574, 1.42264", \
            "0.632206, 0.7272, 0.77565, 0.848235, 0.96257, 1.14821, 1.45512", \
            "0.689976, 0.784979, 0.833427, 0.906016, 1.02035, 1.206, 1.5129", \
            "0.773332, 0.868335, 0.9168, 0.989371, 1.10369, 1.28936, 1.59627", \
            "0.881308, 0.976288, 1.02477, 1.09724, 1.21165, 1.39732, 1.70422", \
            "1.01382, 1.10871, 1.15717, 1.22973, 1.34408, 1.52977, 1.83668" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.065412, 0.147746, 0.20049, 0.288791, 0.440503, 0.699609, 1.13762", \
            "0.065415, 0.148962, 0.201427, 0.289374, 0.440818, 0.699738, 1.1377", \
            "0.065425, 0.148951, 0.201371, 0.289367, 0.440821, 0.69974, 1.1377", \
            "0.065469, 0.14894, 0.20143, 0.28937, 0.44082, 0.69974, 1.1377", \
            "0.06546, 0.14897, 0.20122, 0.28937, 0.44073, 0.69973, 1.13769", \
            "0.0654, 0.14837, 0.20127, 0.28914, 0.44066, 0.69965, 1.13768", \
            "0.06524, 0.14853, 0.20117, 0.28925, 0.44072, 0.69974, 1.1377" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.614652, 0.694165, 0.728729, 0.774849, 0.838569, 0.929206, 1.06386", \
            "0.648026, 0.727702, 0.762264, 0.808491, 0.872228, 0.962862, 1.09749", \
            "0.682349, 0.761946, 0.796605, 0.842786, 0.906553, 0.997196, 1.13181", \
            "0.748318, 0.828005, 0.862579, 0.908795, 0.972528, 1.06317, 1.19779", \
            "0.850158, 0.929786, 0.964426, 1.0106, 1.07435, 1.16498, 1.2996", \
            "0.993095, 1.07256, 1.10708, 1.15331, 1.21705, 1.30767, 1.44228", \
            "1.19349, 1.27288, 1.30741, 1.35348, 1.41715, 1.50772, 1.6423" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.089661, 0.132905, 0.156156, 0.191465, 0.247366, 0.338076, 0.489992", \
            "0.089704, 0.133566, 0.157118, 0.192329, 0.248073, 0.338578, 0.490251", \
            "0.089764, 0.133512, 0.156803, 0.192478, 0.24805, 0.33841, 0.49024", \
            "0.08982, 0.13357, 0.15717, 0.19232, 0.24806, 0.33864, 0.49027", \
            "0.08969, 0.13362, 0.15713, 0.19232, 0.24806, 0.33855, 0.49025", \
            "0.08954, 0.1332, 0.15689, 0.19207, 0.24793, 0.33851, 0.4902", \
            "0.0891, 0.13303, 0.15649, 0.19188, 0.24777, 0.33835, 0.49009" \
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
            "0.673755, 0.767856, 0.815928, 0.888135, 1.00226, 1.18782, 1.49469", \
            "0.703504, 0.797942, 0.846066, 0.918264, 1.03225, 1.21772, 1.52456", \
            "0.731292, 0.825732, 0.873867, 0.946061, 1.06004, 1.24552, 1.55236", \
            "0.772635, 0.867074, 0.915211, 0.987404, 1.1014, 1.28686, 1.5937", \
            "0.827073, 0.921506, 0.96963, 1.04182, 1.15579, 1.34131, 1.64812", \
            "0.894637, 0.989066, 1.03721, 1.10931, 1.22332, 1.40883, 1.71569", \
            "0.971552, 1.06599, 1.11412, 1.18627, 1.30029, 1.48577, 1.79261" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06577, 0.14701, 0.199553, 0.287848, 0.439762, 0.699205, 1.1375", \
            "0.065774, 0.147997, 0.200243, 0.288414, 0.440067, 0.69932, 1.13756", \
            "0.065785, 0.148094, 0.200323, 0.28838, 0.44006, 0.69932, 1.13755", \
            "0.06579, 0.14808, 0.20034, 0.28837, 0.43997, 0.69933, 1.13755", \
            "0.06577, 0.14804, 0.20038, 0.28842, 0.44003, 0.69927, 1.13757", \
            "0.06578, 0.14762, 0.20018, 0.2883, 0.44001, 0.69935, 1.13755", \
            "0.06578, 0.14809, 0.20031, 0.28843, 0.44007, 0.69929, 1.13753" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.722638, 0.802202, 0.83672, 0.882752, 0.946301, 1.03669, 1.17105", \
            "0.755206, 0.834847, 0.869344, 0.915403, 0.97895, 1.06933, 1.20366", \
            "0.786962, 0.866625, 0.901109, 0.947127, 1.01072, 1.1011, 1.23543", \
            "0.838059, 0.917723, 0.952238, 0.998239, 1.06181, 1.15219, 1.28652", \
            "0.910393, 0.99006, 1.0245, 1.07054, 1.13411, 1.2245, 1.35883", \
            "1.01266, 1.09215, 1.12662, 1.1727, 1.23632, 1.32674, 1.46106", \
            "1.15841, 1.23807, 1.27255, 1.3186, 1.38216, 1.47254, 1.60687" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.091578, 0.133487, 0.15644, 0.191435, 0.247002, 0.337489, 0.48932", \
            "0.091904, 0.134419, 0.157396, 0.192341, 0.247822, 0.33805, 0.4896", \
            "0.091899, 0.134652, 0.15722, 0.19253, 0.24782, 0.33803, 0.48959", \
            "0.0919, 0.13465, 0.15743, 0.19245, 0.24781, 0.33805, 0.4896", \
            "0.09206, 0.13455, 0.1577, 0.19236, 0.24779, 0.33811, 0.48962", \
            "0.09177, 0.13452, 0.15747, 0.19234, 0.24794, 0.3381, 0.48963", \
            "0.0919, 0.13446, 0.15752, 0.19237, 0.24782, 0.33808, 0.48961" \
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
            "0.0417188, 0.0414895, 0.041534, 0.0416299, 0.0417686, 0.0419321, 0.0420883", \
            "0.041595, 0.0413397, 0.0413085, 0.0414568, 0.0416266, 0.0418001, 0.0419633", \
            "0.0416096, 0.0413556, 0.0413189, 0.0414608, 0.0416245, 0.041795, 0.0419572", \
            "0.0417607, 0.041495, 0.0414458, 0.0415707, 0.0417214, 0.0418779, 0.0420381", \
            "0.0423255, 0.0419626, 0.0418833, 0.0419775, 0.0420922, 0.0422237, 0.042374", \
            "0.0438529, 0.0432448, 0.0431569, 0.0431511, 0.0432058, 0.0432914, 0.0434116", \
            "0.0473198, 0.0462917, 0.0461395, 0.0460674, 0.0460131, 0.0460086, 0.0460578" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0473964, 0.0459193, 0.0458306, 0.045832, 0.0458776, 0.0459328, 0.0459801", \
            "0.0473049, 0.0458265, 0.0457366, 0.0457368, 0.0457836, 0.0458376, 0.0458857", \
            "0.0473059, 0.0458204, 0.045725, 0.0457211, 0.0457667, 0.0458224, 0.0458729", \
            "0.0474193, 0.0459077, 0.0457968, 0.0457783, 0.0458192, 0.0458783, 0.0459357", \
            "0.047965, 0.0463315, 0.0461739, 0.0461145, 0.0461296, 0.0461806, 0.0462421", \
            "0.0496119, 0.0476214, 0.0473602, 0.0472069, 0.0471504, 0.0471585, 0.047204", \
            "0.0532549, 0.0507003, 0.0502669, 0.0499561, 0.049758, 0.0496666, 0.0496515" \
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
            "0.0383892, 0.0381136, 0.0381454, 0.0382219, 0.0383476, 0.0385031, 0.0386583", \
            "0.0381319, 0.0378165, 0.037822, 0.0379488, 0.0380946, 0.0382601, 0.0384203", \
            "0.0381024, 0.037787, 0.0377926, 0.0379198, 0.0380655, 0.03823, 0.0383902", \
            "0.0382565, 0.0379411, 0.0379464, 0.0380737, 0.0382194, 0.0383839, 0.0385442", \
            "0.0388104, 0.0384963, 0.0384999, 0.0386285, 0.0387732, 0.0389377, 0.039098", \
            "0.0401871, 0.039879, 0.0399056, 0.0399961, 0.0401368, 0.0403074, 0.0404696", \
            "0.043232, 0.0429154, 0.0429156, 0.0430423, 0.0431881, 0.0433546, 0.0435128" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0508546, 0.049273, 0.0491458, 0.0491134, 0.0491375, 0.049182, 0.0492249", \
            "0.0506326, 0.0490559, 0.0489297, 0.0488994, 0.0489205, 0.0489622, 0.0490049", \
            "0.0506112, 0.0490347, 0.0489087, 0.0488778, 0.0488989, 0.0489406, 0.0489831", \
            "0.0507596, 0.0491827, 0.0490565, 0.0490259, 0.0490474, 0.049089, 0.0491314", \
            "0.0512777, 0.0497001, 0.0495744, 0.0495439, 0.0495649, 0.0496064, 0.0496488", \
            "0.0525838, 0.051004, 0.0508774, 0.050843, 0.0508679, 0.0509094, 0.050951", \
            "0.0555202, 0.0539391, 0.053811, 0.0537798, 0.0538005, 0.0538419, 0.0538845" \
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
            "0.0402323, 0.0401362, 0.0402098, 0.0403209, 0.0404636, 0.0406121, 0.0407493", \
            "0.0401004, 0.0400834, 0.040144, 0.0402638, 0.0404126, 0.0405621, 0.0407003", \
            "0.040114, 0.0400977, 0.0401577, 0.0402768, 0.0404275, 0.040577, 0.0407152", \
            "0.0402555, 0.0402396, 0.0402995, 0.0404187, 0.0405694, 0.0407199, 0.0408592", \
            "0.040718, 0.0407001, 0.0407604, 0.0408815, 0.0410322, 0.0411857, 0.041322", \
            "0.0419384, 0.0418913, 0.0419277, 0.0420711, 0.0422368, 0.0423934, 0.0425286", \
            "0.0447731, 0.0447412, 0.0448195, 0.0449434, 0.0451001, 0.0452576, 0.0453958" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0488992, 0.0476164, 0.0475814, 0.0476183, 0.0476851, 0.0477534, 0.0478098", \
            "0.0487835, 0.0475105, 0.0474796, 0.0475164, 0.0475779, 0.047642, 0.0476975", \
            "0.0487677, 0.0474956, 0.0474638, 0.047501, 0.0475624, 0.0476265, 0.0476818", \
            "0.0488616, 0.0475886, 0.0475569, 0.0475945, 0.047656, 0.04772, 0.047775", \
            "0.049239, 0.0479677, 0.0479367, 0.0479752, 0.0480384, 0.0481021, 0.0481566", \
            "0.0503111, 0.0490432, 0.0490147, 0.0490552, 0.0491186, 0.0491824, 0.0492364", \
            "0.0528961, 0.0516409, 0.0516143, 0.0516565, 0.0517211, 0.0517847, 0.0518378" \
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
            "0.0369072, 0.0367953, 0.0368696, 0.0369819, 0.0371216, 0.0372651, 0.0373933", \
            "0.0366535, 0.0366331, 0.0366884, 0.0368068, 0.0369506, 0.0370941, 0.0372253", \
            "0.0366276, 0.0366077, 0.0366629, 0.0367858, 0.0369245, 0.037067, 0.0371972", \
            "0.036784, 0.036764, 0.0368193, 0.0369467, 0.0370734, 0.0372239, 0.0373532", \
            "0.0373349, 0.0373147, 0.0373729, 0.0374875, 0.0376312, 0.0377797, 0.037906", \
            "0.0387068, 0.0386428, 0.0386746, 0.0388351, 0.0389818, 0.0391194, 0.0392516", \
            "0.0417366, 0.0417168, 0.0417716, 0.0418883, 0.042028, 0.0421826, 0.0423058" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0522263, 0.0509136, 0.0508724, 0.0509015, 0.0509603, 0.0510218, 0.0510735", \
            "0.0520049, 0.0507029, 0.0506623, 0.0506916, 0.0507446, 0.050802, 0.0508527", \
            "0.0519806, 0.050678, 0.050638, 0.0506673, 0.0507204, 0.0507778, 0.0508285", \
            "0.0521219, 0.0508193, 0.0507811, 0.0508085, 0.0508616, 0.050919, 0.0509697", \
            "0.0526286, 0.0513266, 0.051289, 0.0513152, 0.0513685, 0.0514259, 0.0514765", \
            "0.0539178, 0.0526135, 0.0525769, 0.0526042, 0.0526581, 0.0527153, 0.0527658", \
            "0.0568397, 0.0555377, 0.0554967, 0.0555265, 0.0555792, 0.055637, 0.0556876" \
          );
        }
      }
    }
  }
  cell (cms_wtx_1) {
    area : 38.7072;
    cell_footprint : cms_wtx;
    dont_use : true;
    cell_leakage_power : 5.05124e+07;
    leakage_power () {
      value : 5.16874e+07;
      when : "!A";
    }
    leakage_power () {
      value : 4.93373e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00229623;
      rise_capacitance : 0.00229634;
      fall_capacitance : 0.00229613;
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
            "0.13486, 0.164586, 0.18117, 0.205753, 0.243543, 0.304075, 0.403883", \
            "0.16964, 0.199357, 0.216109, 0.240623, 0.278446, 0.339025, 0.438763", \
            "0.20464, 0.234144, 0.250946, 0.275481, 0.313321, 0.373955, 0.473839", \
            "0.271638, 0.300836, 0.317425, 0.34219, 0.380021, 0.440573, 0.540359", \
            "0.370304, 0.397903, 0.415768, 0.443034, 0.483603, 0.544835, 0.644298", \
            "0.512178, 0.53787, 0.55503, 0.582269, 0.62551, 0.691604, 0.792274", \
            "0.710286, 0.736204, 0.753251, 0.779843, 0.822728, 0.891399, 0.998214" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100172, 0.126659, 0.14963, 0.190797, 0.26326, 0.386494, 0.597285", \
            "0.100202, 0.126872, 0.149766, 0.190794, 0.263193, 0.386241, 0.596989", \
            "0.100868, 0.127541, 0.150329, 0.1912, 0.263412, 0.386361, 0.597031", \
            "0.10942, 0.133508, 0.155394, 0.195026, 0.265866, 0.387625, 0.597523", \
            "0.134401, 0.154756, 0.17445, 0.211395, 0.278834, 0.396828, 0.60231", \
            "0.15327, 0.18145, 0.20265, 0.238, 0.30065, 0.41354, 0.61445", \
            "0.17804, 0.20843, 0.23269, 0.27305, 0.33624, 0.44219, 0.63518" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.126069, 0.151552, 0.166369, 0.188532, 0.22261, 0.276309, 0.363601", \
            "0.159575, 0.185004, 0.199812, 0.222101, 0.256194, 0.309901, 0.397282", \
            "0.192853, 0.218105, 0.232982, 0.255141, 0.289244, 0.343032, 0.430463", \
            "0.251762, 0.276867, 0.292187, 0.314696, 0.348972, 0.402814, 0.490255", \
            "0.332731, 0.357303, 0.373043, 0.397063, 0.433496, 0.489044, 0.576815", \
            "0.436262, 0.460808, 0.476456, 0.500997, 0.539343, 0.59798, 0.688002", \
            "0.5575, 0.583295, 0.599614, 0.624725, 0.66374, 0.724528, 0.819074" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.092339, 0.118391, 0.139809, 0.176972, 0.240812, 0.34954, 0.539059", \
            "0.09232, 0.118289, 0.139702, 0.176887, 0.240811, 0.349411, 0.538814", \
            "0.093108, 0.11899, 0.140269, 0.177287, 0.24103, 0.349538, 0.538899", \
            "0.102945, 0.126251, 0.146374, 0.181987, 0.244192, 0.351473, 0.539832", \
            "0.122136, 0.144372, 0.163391, 0.19674, 0.256156, 0.360316, 0.545368", \
            "0.14187, 0.16779, 0.18755, 0.22053, 0.27661, 0.3763, 0.55664", \
            "0.17455, 0.19834, 0.21821, 0.2524, 0.30908, 0.40507, 0.57764" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256477, 0.0248138, 0.0242623, 0.0233563, 0.0218618, 0.0194204, 0.0154507", \
            "0.0255621, 0.0247302, 0.0241767, 0.0232737, 0.0217802, 0.0193318, 0.0153651", \
            "0.025561, 0.0247081, 0.0241527, 0.0232496, 0.0217601, 0.0193187, 0.015356", \
            "0.0257643, 0.0248154, 0.024229, 0.0232999, 0.0217944, 0.019346, 0.0153823", \
            "0.0265524, 0.0254425, 0.0247841, 0.023784, 0.0222166, 0.0197271, 0.0157284", \
            "0.0283041, 0.0270393, 0.0262928, 0.0251778, 0.0234793, 0.0208739, 0.0167872", \
            "0.0319716, 0.0305458, 0.0296873, 0.0284142, 0.0265288, 0.0237124, 0.0194216" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285665, 0.0278935, 0.0274224, 0.0266251, 0.0252737, 0.0230294, 0.0193402", \
            "0.0283289, 0.0276479, 0.0271758, 0.0263795, 0.0250301, 0.0227858, 0.0190986", \
            "0.0281598, 0.0274528, 0.0269788, 0.0261824, 0.024837, 0.0226027, 0.0189235", \
            "0.0280971, 0.0272842, 0.0267731, 0.0259507, 0.0245933, 0.022352, 0.0186748", \
            "0.0284512, 0.0275003, 0.0269202, 0.0260258, 0.0246004, 0.0223171, 0.0186059", \
            "0.029668, 0.028525, 0.0278509, 0.0268486, 0.0253112, 0.0229198, 0.0191086", \
            "0.0326635, 0.0313365, 0.0305404, 0.0293651, 0.0276277, 0.0250373, 0.0210551" \
          );
        }
      }
    }
  }
  cell (cms_otx_1) {
    area : 45.1584;
    cell_footprint : cms_otx;
    dont_use : true;
    cell_leakage_power : 6.1729e+07;
    leakage_power () {
      value : 6.24361e+07;
      when : "!A";
    }
    leakage_power () {
      value : 6.10218e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0137378;
      rise_capacitance : 0.0137058;
      fall_capacitance : 0.0137699;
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
            "0.105991, 0.115915, 0.121349, 0.128986, 0.139767, 0.155112, 0.177344", \
            "0.130328, 0.139521, 0.144743, 0.15227, 0.163085, 0.17846, 0.200817", \
            "0.15037, 0.159607, 0.164691, 0.171975, 0.182554, 0.19812, 0.220793", \
            "0.170702, 0.182113, 0.188534, 0.197651, 0.210348, 0.227697, 0.251963", \
            "0.186546, 0.199401, 0.206819, 0.217504, 0.232609, 0.253842, 0.283164", \
            "0.181867, 0.196551, 0.205291, 0.217887, 0.235584, 0.259983, 0.293797", \
            "0.119979, 0.136808, 0.147011, 0.162228, 0.183757, 0.213049, 0.252533" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018529, 0.02498, 0.028831, 0.034696, 0.043705, 0.057591, 0.079624", \
            "0.017491, 0.023459, 0.027519, 0.033701, 0.043002, 0.057227, 0.079534", \
            "0.021622, 0.025754, 0.028746, 0.034144, 0.043293, 0.057664, 0.080186", \
            "0.033321, 0.038249, 0.041584, 0.046472, 0.054033, 0.066396, 0.088031", \
            "0.047383, 0.052075, 0.055549, 0.061426, 0.070796, 0.085279, 0.106563", \
            "0.07129, 0.07429, 0.07709, 0.08234, 0.09113, 0.106, 0.13069", \
            "0.1084, 0.10993, 0.11221, 0.11587, 0.12364, 0.13674, 0.16023" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142531, 0.158087, 0.165854, 0.175933, 0.188681, 0.20468, 0.225099", \
            "0.172641, 0.186716, 0.193808, 0.203156, 0.215248, 0.230718, 0.250746", \
            "0.200675, 0.213021, 0.219544, 0.22824, 0.239732, 0.254561, 0.274066", \
            "0.243864, 0.255247, 0.261334, 0.269679, 0.280994, 0.295611, 0.3148", \
            "0.297158, 0.308686, 0.314936, 0.323495, 0.335122, 0.350507, 0.371083", \
            "0.363671, 0.377819, 0.385557, 0.396231, 0.410258, 0.428473, 0.452153", \
            "0.458352, 0.475341, 0.485075, 0.498199, 0.515929, 0.539027, 0.56868" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05583, 0.056603, 0.057339, 0.058467, 0.060686, 0.065192, 0.074441", \
            "0.048603, 0.049178, 0.050089, 0.051875, 0.055109, 0.061223, 0.071893", \
            "0.040099, 0.041391, 0.042741, 0.04529, 0.0497, 0.057148, 0.068714", \
            "0.030336, 0.034073, 0.036619, 0.040348, 0.045997, 0.054358, 0.066485", \
            "0.031803, 0.034959, 0.037091, 0.040837, 0.046907, 0.056348, 0.070347", \
            "0.04481, 0.04865, 0.05084, 0.05441, 0.05953, 0.06784, 0.08118", \
            "0.07024, 0.07279, 0.07459, 0.07742, 0.08229, 0.09037, 0.10367" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0596058, 0.0621207, 0.0632973, 0.0645208, 0.0651822, 0.0642408, 0.0607309", \
            "0.059896, 0.0622879, 0.0634366, 0.064642, 0.0653054, 0.0643611, 0.0608152", \
            "0.061268, 0.0632609, 0.0642725, 0.06536, 0.0659404, 0.0649441, 0.0613591", \
            "0.0661482, 0.0670471, 0.0675788, 0.0681202, 0.0682406, 0.0669373, 0.0631844", \
            "0.079408, 0.0784538, 0.0779095, 0.077084, 0.0755834, 0.072873, 0.0681381", \
            "0.102718, 0.101298, 0.100109, 0.0980682, 0.0948175, 0.0898562, 0.0826623", \
            "0.145736, 0.138025, 0.136026, 0.13586, 0.135309, 0.129769, 0.119525" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07906, 0.0853408, 0.0889227, 0.0937724, 0.0996205, 0.105232, 0.108531", \
            "0.0800883, 0.0864451, 0.090026, 0.0948517, 0.100618, 0.106112, 0.109212", \
            "0.0819113, 0.088258, 0.09186, 0.0967327, 0.102546, 0.108021, 0.110937", \
            "0.0840315, 0.0903823, 0.0940412, 0.0990329, 0.105068, 0.110711, 0.11364", \
            "0.0850622, 0.090753, 0.0941539, 0.0988506, 0.104553, 0.109991, 0.112959", \
            "0.0880044, 0.0922332, 0.0949141, 0.0987928, 0.103775, 0.108845, 0.112098", \
            "0.0916878, 0.0944095, 0.0961025, 0.0985702, 0.101896, 0.105569, 0.108389" \
          );
        }
      }
    }
  }
  cell (cms_rx_1) {
    area : 17.7408;
    cell_footprint : cms_rx;
    dont_use : true;
    cell_leakage_power : 3.69482e+07;
    leakage_power () {
      value : 3.64248e+07;
      when : "!A";
    }
    leakage_power () {
      value : 3.74715e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0193441;
      rise_capacitance : 0.0191782;
      fall_capacitance : 0.01951;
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
            "0.276036, 0.348271, 0.396411, 0.475844, 0.608768, 0.830259, 1.19939", \
            "0.287592, 0.359844, 0.408121, 0.487533, 0.62043, 0.841869, 1.21094", \
            "0.30593, 0.378181, 0.426425, 0.505861, 0.638753, 0.860205, 1.22927", \
            "0.350773, 0.423069, 0.471258, 0.550773, 0.683668, 0.905135, 1.27419", \
            "0.42296, 0.495917, 0.544044, 0.623592, 0.756506, 0.97798, 1.34707", \
            "0.510108, 0.584872, 0.632924, 0.712414, 0.845324, 1.06675, 1.43586", \
            "0.614601, 0.692708, 0.740798, 0.820088, 0.952969, 1.17439, 1.54344" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018937, 0.114342, 0.183751, 0.298771, 0.491535, 0.812788, 1.34834", \
            "0.018877, 0.114974, 0.184297, 0.299152, 0.491818, 0.812917, 1.3484", \
            "0.018887, 0.115125, 0.184408, 0.299149, 0.491816, 0.81293, 1.34841", \
            "0.019144, 0.114879, 0.184228, 0.299147, 0.491806, 0.813002, 1.34839", \
            "0.02126, 0.11506, 0.18433, 0.29912, 0.49173, 0.81299, 1.34837", \
            "0.02521, 0.11541, 0.18441, 0.29919, 0.49177, 0.81299, 1.34841", \
            "0.031, 0.11666, 0.18498, 0.29967, 0.49194, 0.81295, 1.34841" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.284462, 0.363353, 0.415522, 0.501581, 0.645507, 0.885402, 1.28518", \
            "0.295051, 0.37398, 0.426191, 0.512242, 0.656168, 0.896022, 1.29578", \
            "0.312613, 0.391514, 0.44377, 0.52979, 0.673738, 0.913595, 1.31336", \
            "0.357651, 0.436604, 0.488874, 0.574899, 0.718834, 0.958706, 1.35846", \
            "0.433863, 0.513534, 0.565754, 0.651774, 0.795705, 1.03556, 1.43532", \
            "0.531036, 0.612296, 0.664441, 0.75046, 0.894347, 1.13422, 1.53396", \
            "0.658275, 0.742164, 0.794475, 0.880379, 1.02426, 1.26407, 1.66371" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019129, 0.116846, 0.187384, 0.304331, 0.500236, 0.82681, 1.37118", \
            "0.019165, 0.117798, 0.187749, 0.304762, 0.50052, 0.827, 1.37125", \
            "0.019179, 0.1178, 0.18795, 0.304764, 0.500525, 0.826999, 1.37124", \
            "0.019358, 0.117772, 0.18804, 0.304741, 0.500496, 0.826948, 1.37124", \
            "0.02133, 0.11729, 0.18807, 0.30472, 0.50048, 0.82697, 1.37127", \
            "0.02486, 0.11838, 0.18848, 0.30483, 0.5005, 0.82699, 1.37124", \
            "0.03003, 0.11965, 0.18925, 0.30542, 0.5006, 0.82699, 1.37126" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00785768, 0.00811275, 0.00815714, 0.00818155, 0.00819647, 0.00820434, 0.00820979", \
            "0.0078256, 0.00805568, 0.00807406, 0.00812748, 0.0081524, 0.00816727, 0.00817572", \
            "0.00790281, 0.00812888, 0.00815027, 0.00820268, 0.0082286, 0.00824247, 0.00825092", \
            "0.00830693, 0.00853301, 0.00855139, 0.00860781, 0.00863573, 0.0086516, 0.00865805", \
            "0.00947791, 0.00962698, 0.00969237, 0.00976478, 0.00980271, 0.00982158, 0.00983303", \
            "0.0122321, 0.0123762, 0.0124086, 0.012504, 0.0125379, 0.0125648, 0.0125803", \
            "0.0180566, 0.0181747, 0.0181701, 0.0182685, 0.0183244, 0.0183603, 0.0183807" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00986427, 0.0101726, 0.010214, 0.0102422, 0.0102618, 0.0102717, 0.0102783", \
            "0.00981419, 0.0101305, 0.0101659, 0.0101941, 0.0102127, 0.0102236, 0.0102302", \
            "0.00987139, 0.0101857, 0.0102211, 0.0102493, 0.0102679, 0.0102788, 0.0102854", \
            "0.0102495, 0.0105608, 0.0105973, 0.0106275, 0.010646, 0.010657, 0.0106645", \
            "0.0113995, 0.0116928, 0.0117372, 0.0117735, 0.011798, 0.011814, 0.0118235", \
            "0.0141507, 0.014409, 0.0144635, 0.0145067, 0.0145392, 0.0145592, 0.0145707", \
            "0.0199902, 0.0202005, 0.0202589, 0.0203091, 0.0203477, 0.0203736, 0.0203912" \
          );
        }
      }
    }
  }
}

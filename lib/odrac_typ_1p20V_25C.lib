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
    cell_leakage_power : 5.05123e+07;
    leakage_power () {
      value : 5.16874e+07;
      when : "!A";
    }
    leakage_power () {
      value : 4.93372e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00229621;
      rise_capacitance : 0.00229635;
      fall_capacitance : 0.00229607;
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
            "0.134742, 0.164501, 0.181089, 0.205677, 0.243461, 0.303985, 0.403778", \
            "0.169524, 0.199348, 0.216036, 0.240545, 0.278367, 0.338932, 0.43866", \
            "0.204541, 0.234063, 0.250864, 0.275404, 0.313243, 0.373862, 0.473735", \
            "0.271521, 0.300747, 0.317347, 0.342111, 0.379941, 0.440482, 0.540253", \
            "0.370206, 0.397802, 0.415675, 0.442939, 0.483516, 0.544741, 0.644191", \
            "0.51207, 0.537769, 0.554929, 0.582172, 0.625412, 0.691501, 0.792166", \
            "0.710139, 0.736084, 0.75314, 0.77974, 0.822616, 0.891286, 0.998101" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099477, 0.125923, 0.148889, 0.189957, 0.262118, 0.384516, 0.597533", \
            "0.099507, 0.126136, 0.148953, 0.18996, 0.262055, 0.384313, 0.59724", \
            "0.100145, 0.126821, 0.149555, 0.190347, 0.262274, 0.384431, 0.597272", \
            "0.108734, 0.132827, 0.154618, 0.194165, 0.264734, 0.385707, 0.597784", \
            "0.133451, 0.153949, 0.173678, 0.210541, 0.277679, 0.394911, 0.60258", \
            "0.15165, 0.18038, 0.20167, 0.23704, 0.29944, 0.41163, 0.61474", \
            "0.17678, 0.20715, 0.2314, 0.27168, 0.33452, 0.4402, 0.63559" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12593, 0.151448, 0.166264, 0.188421, 0.22249, 0.276167, 0.363432", \
            "0.159465, 0.184943, 0.199701, 0.221993, 0.256075, 0.309758, 0.397111", \
            "0.192736, 0.217997, 0.232875, 0.255032, 0.289127, 0.342893, 0.430296", \
            "0.251619, 0.276752, 0.292069, 0.31458, 0.348871, 0.402674, 0.490086", \
            "0.3326, 0.35718, 0.372919, 0.396926, 0.433368, 0.488897, 0.576644", \
            "0.436093, 0.460656, 0.476308, 0.500856, 0.539193, 0.597822, 0.687825", \
            "0.557249, 0.583101, 0.599431, 0.624556, 0.663573, 0.724353, 0.818886" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.091392, 0.117523, 0.138909, 0.175955, 0.239122, 0.34761, 0.539574", \
            "0.091331, 0.117395, 0.13881, 0.175876, 0.239117, 0.347479, 0.539389", \
            "0.092124, 0.118144, 0.139329, 0.176288, 0.239309, 0.347632, 0.539461", \
            "0.10203, 0.125352, 0.145488, 0.180958, 0.242508, 0.349575, 0.540396", \
            "0.120944, 0.143385, 0.162392, 0.195609, 0.254363, 0.358542, 0.545933", \
            "0.14043, 0.16648, 0.18628, 0.21903, 0.27473, 0.37487, 0.55711", \
            "0.17312, 0.1968, 0.21648, 0.25034, 0.30682, 0.40446, 0.57814" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200507, 0.0192438, 0.0187173, 0.0178513, 0.0164268, 0.0140944, 0.0102817", \
            "0.0199641, 0.0191572, 0.0186297, 0.0177667, 0.0163432, 0.0140038, 0.0101921", \
            "0.019962, 0.0191371, 0.0186037, 0.0177426, 0.0163231, 0.0139907, 0.010185", \
            "0.0201693, 0.0192454, 0.018682, 0.0177929, 0.0163574, 0.014019, 0.0102123", \
            "0.0209774, 0.0198905, 0.0192501, 0.018288, 0.0167856, 0.0144001, 0.0105584", \
            "0.0227661, 0.0215163, 0.0207858, 0.0197048, 0.0180623, 0.0155559, 0.0116182", \
            "0.0264476, 0.0250468, 0.0242083, 0.0229702, 0.0211398, 0.0184124, 0.0142606" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228305, 0.0221715, 0.0217184, 0.0209531, 0.0196557, 0.0174974, 0.0139372", \
            "0.0225899, 0.0219239, 0.0214688, 0.0207045, 0.0194081, 0.0172528, 0.0136956", \
            "0.0224198, 0.0217308, 0.0212698, 0.0205074, 0.019217, 0.0170697, 0.0135185", \
            "0.0223611, 0.0215652, 0.0210711, 0.0202787, 0.0189723, 0.01682, 0.0132718", \
            "0.0227322, 0.0217913, 0.0212302, 0.0203628, 0.0189884, 0.0167871, 0.0132039", \
            "0.023964, 0.022836, 0.0221769, 0.0212016, 0.0197142, 0.0173998, 0.0137086", \
            "0.0269775, 0.0256655, 0.0248864, 0.0237371, 0.0220497, 0.0195373, 0.0156731" \
          );
        }
      }
    }
  }
  cell (cms_otx_1) {
    area : 41.9328;
    cell_footprint : cms_otx;
    dont_use : true;
    cell_leakage_power : 5.57865e+07;
    leakage_power () {
      value : 5.64082e+07;
      when : "!A";
    }
    leakage_power () {
      value : 5.51648e+07;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0137176;
      rise_capacitance : 0.0136847;
      fall_capacitance : 0.0137505;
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
            "0.106886, 0.117277, 0.122887, 0.13071, 0.14171, 0.157269, 0.179732", \
            "0.131956, 0.141642, 0.147068, 0.154852, 0.165882, 0.181479, 0.204051", \
            "0.152706, 0.162175, 0.167352, 0.174779, 0.185653, 0.201466, 0.224309", \
            "0.173891, 0.185598, 0.19216, 0.20134, 0.214051, 0.231371, 0.255849", \
            "0.19038, 0.203574, 0.211153, 0.221983, 0.237287, 0.258608, 0.288002", \
            "0.187332, 0.202309, 0.211177, 0.22399, 0.241888, 0.266489, 0.300538", \
            "0.128099, 0.145068, 0.155482, 0.170842, 0.19252, 0.222103, 0.261758" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018859, 0.025365, 0.029281, 0.035194, 0.044233, 0.058139, 0.080153", \
            "0.017542, 0.023853, 0.027998, 0.034224, 0.043533, 0.05776, 0.080086", \
            "0.021034, 0.025199, 0.028482, 0.034282, 0.043562, 0.057996, 0.080544", \
            "0.033147, 0.037905, 0.041026, 0.046035, 0.053541, 0.066189, 0.087904", \
            "0.047331, 0.051918, 0.055479, 0.061454, 0.070935, 0.084953, 0.106203", \
            "0.07128, 0.07459, 0.07758, 0.08239, 0.0916, 0.10626, 0.13103", \
            "0.11011, 0.11138, 0.11299, 0.11729, 0.12475, 0.13812, 0.1609" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.141879, 0.160973, 0.170243, 0.182052, 0.196562, 0.214125, 0.235948", \
            "0.173529, 0.190336, 0.198754, 0.209639, 0.223168, 0.240215, 0.261548", \
            "0.203067, 0.217783, 0.22525, 0.235125, 0.247961, 0.264087, 0.284701", \
            "0.248291, 0.26109, 0.267825, 0.277131, 0.289153, 0.30462, 0.324675", \
            "0.301677, 0.31364, 0.320082, 0.328977, 0.340923, 0.356784, 0.377859", \
            "0.366502, 0.380776, 0.388653, 0.399225, 0.41315, 0.431246, 0.454886", \
            "0.460517, 0.477598, 0.487247, 0.500283, 0.517798, 0.540557, 0.569899" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.064255, 0.06617, 0.067556, 0.069129, 0.071131, 0.074617, 0.082129", \
            "0.056995, 0.058531, 0.059645, 0.061416, 0.06434, 0.069324, 0.078799", \
            "0.048305, 0.04988, 0.051159, 0.05333, 0.057378, 0.063997, 0.074726", \
            "0.035725, 0.039448, 0.041802, 0.045312, 0.050642, 0.058515, 0.070336", \
            "0.033068, 0.035999, 0.038249, 0.042129, 0.048497, 0.058095, 0.072272", \
            "0.04528, 0.04875, 0.05069, 0.05418, 0.05935, 0.0678, 0.0815", \
            "0.07121, 0.07329, 0.07469, 0.07763, 0.08214, 0.0903, 0.10397" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0647408, 0.0681106, 0.0700895, 0.0728037, 0.0760487, 0.0788509, 0.079588", \
            "0.0649936, 0.0682654, 0.0702303, 0.0729535, 0.0762385, 0.0791107, 0.0799518", \
            "0.0663692, 0.0692899, 0.0711338, 0.0737411, 0.076987, 0.0798733, 0.0807414", \
            "0.0716395, 0.0734363, 0.0747831, 0.0768704, 0.0795963, 0.0821316, 0.0828447", \
            "0.0857193, 0.0857161, 0.085965, 0.0865832, 0.0875622, 0.0885114, 0.0881005", \
            "0.114477, 0.112948, 0.111984, 0.110679, 0.10891, 0.106533, 0.102832", \
            "0.154366, 0.154918, 0.154562, 0.153223, 0.150192, 0.14506, 0.137565" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0767094, 0.0839298, 0.0882536, 0.0944073, 0.10246, 0.111413, 0.119009", \
            "0.0776742, 0.0849096, 0.0892154, 0.0953331, 0.103357, 0.112274, 0.119769", \
            "0.0796847, 0.0869171, 0.0912349, 0.0973796, 0.105462, 0.11441, 0.121914", \
            "0.082813, 0.0899964, 0.0943312, 0.100585, 0.10889, 0.118178, 0.125899", \
            "0.0849129, 0.0916263, 0.0958061, 0.101894, 0.11013, 0.119485, 0.127551", \
            "0.0893564, 0.0949238, 0.0986266, 0.104235, 0.112075, 0.121314, 0.129746", \
            "0.0941524, 0.0983998, 0.101216, 0.105535, 0.111754, 0.119515, 0.127256" \
          );
        }
      }
    }
  }
  cell (cms_rx_1) {
    area : 12.9024;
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
      capacitance : 0.0191985;
      rise_capacitance : 0.0190257;
      fall_capacitance : 0.0193713;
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
            "0.185659, 0.341303, 0.412622, 0.518916, 0.690405, 0.975288, 1.45067", \
            "0.196873, 0.352596, 0.42393, 0.530244, 0.701699, 0.986512, 1.46191", \
            "0.214759, 0.370205, 0.441549, 0.547878, 0.719332, 1.00417, 1.47958", \
            "0.255299, 0.415102, 0.486954, 0.593453, 0.76482, 1.04958, 1.52493", \
            "0.306909, 0.509641, 0.58909, 0.698629, 0.869972, 1.154, 1.6288", \
            "0.364761, 0.640703, 0.754223, 0.898632, 1.08882, 1.37233, 1.84504", \
            "0.430193, 0.802388, 0.965637, 1.17602, 1.44686, 1.79786, 2.28601" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073234, 0.200415, 0.276295, 0.407301, 0.639246, 1.03843, 1.71032", \
            "0.073554, 0.201097, 0.276855, 0.407717, 0.639398, 1.03847, 1.71035", \
            "0.073794, 0.20188, 0.27728, 0.407852, 0.63944, 1.03852, 1.71035", \
            "0.088323, 0.206491, 0.280232, 0.409305, 0.639991, 1.03861, 1.71035", \
            "0.131504, 0.248874, 0.31088, 0.42562, 0.64539, 1.03946, 1.71037", \
            "0.20387, 0.36408, 0.43306, 0.53091, 0.71068, 1.063, 1.71207", \
            "0.32442, 0.54628, 0.64541, 0.77502, 0.95465, 1.24299, 1.80111" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.196999, 0.354167, 0.427862, 0.540942, 0.72703, 1.03739, 1.55532", \
            "0.207297, 0.364406, 0.438061, 0.551047, 0.737016, 1.04736, 1.5653", \
            "0.224352, 0.38125, 0.454934, 0.567944, 0.754022, 1.0644, 1.58235", \
            "0.26596, 0.42587, 0.499798, 0.612858, 0.798793, 1.10907, 1.62697", \
            "0.323962, 0.523882, 0.603315, 0.717579, 0.90266, 1.21209, 1.72944", \
            "0.395603, 0.668508, 0.779757, 0.922475, 1.11802, 1.42474, 1.93974", \
            "0.490134, 0.85958, 1.01982, 1.22522, 1.49107, 1.84709, 2.36781" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073841, 0.199477, 0.278136, 0.416805, 0.661632, 1.07937, 1.77942", \
            "0.073994, 0.200535, 0.27879, 0.417155, 0.661803, 1.07946, 1.77945", \
            "0.074012, 0.200789, 0.278891, 0.417176, 0.661752, 1.07941, 1.77943", \
            "0.086459, 0.204201, 0.281125, 0.418285, 0.662085, 1.07949, 1.77946", \
            "0.129318, 0.242334, 0.30638, 0.42998, 0.6652, 1.07979, 1.77946", \
            "0.20209, 0.35466, 0.41982, 0.51949, 0.71468, 1.09424, 1.77999", \
            "0.32222, 0.53507, 0.62749, 0.74932, 0.92897, 1.23908, 1.84374" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00226218, 0.00204678, 0.00208619, 0.00211963, 0.0021456, 0.00216356, 0.00217015", \
            "0.00222361, 0.0020797, 0.00210311, 0.00214255, 0.00217553, 0.00219748, 0.00220708", \
            "0.00231281, 0.00210091, 0.00211631, 0.00215376, 0.00218673, 0.00221269, 0.00222628", \
            "0.00282894, 0.00229203, 0.00227044, 0.00228188, 0.00229986, 0.00232181, 0.00233341", \
            "0.00429991, 0.00303701, 0.00291942, 0.00285186, 0.00281184, 0.00279679, 0.00278739", \
            "0.00750815, 0.00515124, 0.00481865, 0.00454509, 0.00435807, 0.00422602, 0.00413962", \
            "0.0140256, 0.0102807, 0.00945112, 0.00874556, 0.00816853, 0.00770949, 0.00736708" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00417927, 0.00401356, 0.00405501, 0.00409022, 0.00411578, 0.00413272, 0.00414328", \
            "0.00412719, 0.00394348, 0.00397993, 0.00401614, 0.00404671, 0.00406764, 0.0040812", \
            "0.00419039, 0.00394768, 0.00397914, 0.00401535, 0.00404791, 0.00407385, 0.00409041", \
            "0.00466752, 0.00415381, 0.00414526, 0.00415747, 0.00417904, 0.00420097, 0.00421853", \
            "0.0061115, 0.00492179, 0.00481424, 0.00474945, 0.00471701, 0.00470695, 0.00470651", \
            "0.00933073, 0.00700802, 0.00668847, 0.00643868, 0.00625225, 0.00612718, 0.00604974", \
            "0.0158702, 0.0120845, 0.0112929, 0.0106151, 0.0100477, 0.00959665, 0.00925921" \
          );
        }
      }
    }
  }
}

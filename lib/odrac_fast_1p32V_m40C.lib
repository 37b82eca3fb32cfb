/* ==========================================================================
   odrac_fast_1p32V_m40C.lib  Odrac cells at fast_1p32V_m40C
   Written by odrac/char from ngspice runs on the netlists of signoff extract.
   Delay and slew of a reduced-swing pin are taken at the library's
   thresholds as a share of that pin's own settled swing.
   ========================================================================== */
library (odrac_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  default_operating_conditions : "odrac_fast_1p32V_m40C";
  operating_conditions (odrac_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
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
    cell_leakage_power : 547.44;
    leakage_power () {
      value : 382.528;
      when : "!A";
    }
    leakage_power () {
      value : 712.353;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00212196;
      rise_capacitance : 0.00212194;
      fall_capacitance : 0.00212198;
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
            "0.0939356, 0.132343, 0.157027, 0.197567, 0.265338, 0.37824, 0.566381", \
            "0.120587, 0.159, 0.18368, 0.224309, 0.292145, 0.404948, 0.593108", \
            "0.137867, 0.176292, 0.200974, 0.241591, 0.309374, 0.422294, 0.610377", \
            "0.163559, 0.20198, 0.226679, 0.267241, 0.3351, 0.448012, 0.63612", \
            "0.201786, 0.240248, 0.264953, 0.305578, 0.373447, 0.486315, 0.674403", \
            "0.258104, 0.296786, 0.321511, 0.362089, 0.430005, 0.542851, 0.731002", \
            "0.341021, 0.380188, 0.404959, 0.445598, 0.513492, 0.626387, 0.814518" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010933, 0.060472, 0.095998, 0.155161, 0.254429, 0.420136, 0.696349", \
            "0.010949, 0.060408, 0.096541, 0.155577, 0.254884, 0.420327, 0.696521", \
            "0.010979, 0.060424, 0.09649, 0.155426, 0.254879, 0.42039, 0.696467", \
            "0.010985, 0.060498, 0.095996, 0.155556, 0.254668, 0.420429, 0.696507", \
            "0.011163, 0.060484, 0.09642, 0.155376, 0.254688, 0.420387, 0.696433", \
            "0.01156, 0.06061, 0.09651, 0.15554, 0.25469, 0.42038, 0.69652", \
            "0.01258, 0.06091, 0.09644, 0.15559, 0.25492, 0.42044, 0.69653" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.115914, 0.154599, 0.176436, 0.211521, 0.269774, 0.366674, 0.528084", \
            "0.13965, 0.178346, 0.200173, 0.235263, 0.293606, 0.390504, 0.551881", \
            "0.153008, 0.191715, 0.213562, 0.24867, 0.306998, 0.403864, 0.565241", \
            "0.170882, 0.209586, 0.231441, 0.266529, 0.324828, 0.421744, 0.583138", \
            "0.19339, 0.232134, 0.253962, 0.289111, 0.347384, 0.444317, 0.605701", \
            "0.218821, 0.257709, 0.279572, 0.31473, 0.373052, 0.469944, 0.631328", \
            "0.241041, 0.280332, 0.302276, 0.337455, 0.395828, 0.492707, 0.654078" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013822, 0.053901, 0.081712, 0.128927, 0.209029, 0.343469, 0.567829", \
            "0.01384, 0.053805, 0.081955, 0.129677, 0.209414, 0.343818, 0.568074", \
            "0.013808, 0.053929, 0.081998, 0.129581, 0.209678, 0.343837, 0.567986", \
            "0.013874, 0.053941, 0.081726, 0.129471, 0.209645, 0.343796, 0.567979", \
            "0.013967, 0.053963, 0.081977, 0.129529, 0.209609, 0.343753, 0.567988", \
            "0.01418, 0.05398, 0.08204, 0.12962, 0.20945, 0.34385, 0.56799", \
            "0.0147, 0.05436, 0.08225, 0.12986, 0.20971, 0.34373, 0.56807" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165857, 0.0169919, 0.0171094, 0.0171695, 0.0171952, 0.0172065, 0.0172088", \
            "0.0164803, 0.0168942, 0.0169048, 0.0168894, 0.0170092, 0.0170624, 0.0170848", \
            "0.0167012, 0.0171087, 0.0171213, 0.0171034, 0.0172281, 0.0172833, 0.0173067", \
            "0.0173531, 0.0177733, 0.0177913, 0.0176682, 0.017857, 0.0179302, 0.0179566", \
            "0.0189596, 0.0193342, 0.019361, 0.019386, 0.0195017, 0.0195209, 0.0195603", \
            "0.0225911, 0.0229239, 0.0229482, 0.0229444, 0.0230961, 0.0231764, 0.0231937", \
            "0.0303347, 0.0306049, 0.030643, 0.0306113, 0.030794, 0.0308763, 0.0309186" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200073, 0.020443, 0.0205161, 0.0205659, 0.0205964, 0.0206127, 0.0206217", \
            "0.0199558, 0.020391, 0.0204643, 0.0205135, 0.0205416, 0.0205599, 0.0205686", \
            "0.0202108, 0.020645, 0.0207177, 0.020768, 0.0207962, 0.0208136, 0.0208228", \
            "0.0209242, 0.0213496, 0.0214232, 0.021475, 0.0215063, 0.0215254, 0.0215351", \
            "0.0225771, 0.0229909, 0.0230672, 0.0231214, 0.0231539, 0.0231748, 0.0231861", \
            "0.0262246, 0.0266131, 0.0266944, 0.0267536, 0.0267896, 0.0268141, 0.0268269", \
            "0.0339404, 0.0342856, 0.0343698, 0.0344357, 0.0344815, 0.0345113, 0.034528" \
          );
        }
      }
    }
  }
  cell (dlyp4_1) {
    area : 106.445;
    cell_footprint : "dlyp4";
    cell_leakage_power : 933.881;
    leakage_power () {
      value : 952.462;
      when : "!A&!S0&!S1";
    }
    leakage_power () {
      value : 980.996;
      when : "!A&!S0&S1";
    }
    leakage_power () {
      value : 1009.53;
      when : "!A&S0&!S1";
    }
    leakage_power () {
      value : 1038.06;
      when : "!A&S0&S1";
    }
    leakage_power () {
      value : 829.701;
      when : "A&!S0&!S1";
    }
    leakage_power () {
      value : 858.234;
      when : "A&!S0&S1";
    }
    leakage_power () {
      value : 886.767;
      when : "A&S0&!S1";
    }
    leakage_power () {
      value : 915.301;
      when : "A&S0&S1";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0027061;
      rise_capacitance : 0.00270632;
      fall_capacitance : 0.00270588;
      max_transition : 2.5074;
    }
    pin (S0) {
      direction : input;
      capacitance : 0.00789576;
      rise_capacitance : 0.0078962;
      fall_capacitance : 0.00789532;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00188629, -0.00195968, -0.00164583, -0.000795571, 0.00123763, 0.00574165, 0.0152851" \
          );
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0124708, 0.0124954, 0.0128502, 0.01372, 0.0157264, 0.02015, 0.0295682" \
          );
        }
      }
    }
    pin (S1) {
      direction : input;
      capacitance : 0.00302823;
      rise_capacitance : 0.00302846;
      fall_capacitance : 0.00302799;
      max_transition : 2.5074;
      internal_power () {
        rise_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000200962, 0.00015061, 0.000307928, 0.000744049, 0.0017785, 0.0040558, 0.00885486" \
          );
        }
        fall_power (energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00467399, 0.00467381, 0.00485011, 0.00528858, 0.00630595, 0.00854098, 0.0132822" \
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
            "0.22152, 0.282182, 0.314091, 0.361328, 0.435213, 0.553715, 0.748226", \
            "0.247478, 0.308158, 0.339998, 0.387189, 0.46102, 0.579509, 0.774022", \
            "0.272182, 0.332933, 0.364683, 0.411828, 0.485522, 0.604031, 0.798496", \
            "0.317064, 0.377856, 0.409555, 0.456653, 0.530289, 0.648712, 0.843158", \
            "0.384207, 0.44727, 0.479911, 0.527774, 0.602004, 0.720484, 0.914873", \
            "0.471654, 0.539084, 0.57383, 0.623833, 0.699962, 0.819556, 1.01423", \
            "0.576469, 0.651486, 0.690079, 0.744612, 0.824836, 0.947015, 1.14242" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043712, 0.097595, 0.131923, 0.188844, 0.28514, 0.449502, 0.727822", \
            "0.043958, 0.097563, 0.131807, 0.188996, 0.285434, 0.449686, 0.727976", \
            "0.044223, 0.097581, 0.131702, 0.18852, 0.285188, 0.44957, 0.727878", \
            "0.044965, 0.09799, 0.131988, 0.188895, 0.285453, 0.449495, 0.727869", \
            "0.049454, 0.102678, 0.136465, 0.19286, 0.288, 0.45092, 0.72836", \
            "0.05754, 0.11243, 0.1466, 0.20243, 0.29561, 0.45608, 0.73097", \
            "0.07235, 0.13079, 0.16627, 0.22151, 0.31194, 0.46762, 0.7374" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.234633, 0.28492, 0.30782, 0.338738, 0.38133, 0.442564, 0.53394", \
            "0.265327, 0.315562, 0.338417, 0.369329, 0.411906, 0.473107, 0.56454", \
            "0.295096, 0.345253, 0.368019, 0.39891, 0.441463, 0.502578, 0.593957", \
            "0.349755, 0.399981, 0.422691, 0.453577, 0.496155, 0.557215, 0.648568", \
            "0.436831, 0.48869, 0.512119, 0.543748, 0.587, 0.648684, 0.740447", \
            "0.563489, 0.618538, 0.643551, 0.676919, 0.722279, 0.786436, 0.880472", \
            "0.748502, 0.809632, 0.837605, 0.874157, 0.923524, 0.992056, 1.09017" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060904, 0.08732, 0.102947, 0.127138, 0.166214, 0.229525, 0.335097", \
            "0.06108, 0.087255, 0.102868, 0.127062, 0.166241, 0.229792, 0.335492", \
            "0.061448, 0.087206, 0.102807, 0.126896, 0.166092, 0.229723, 0.3353", \
            "0.06255, 0.087708, 0.103169, 0.127113, 0.16616, 0.229855, 0.335187", \
            "0.06804, 0.09264, 0.10768, 0.13115, 0.16954, 0.2322, 0.33687", \
            "0.07804, 0.10256, 0.11741, 0.14097, 0.17962, 0.24164, 0.34478", \
            "0.09681, 0.12148, 0.13617, 0.15984, 0.19799, 0.25886, 0.36012" \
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
            "0.303305, 0.363076, 0.394333, 0.441494, 0.515328, 0.633779, 0.828255", \
            "0.329495, 0.389265, 0.420523, 0.467694, 0.541611, 0.660064, 0.854507", \
            "0.348568, 0.408341, 0.439598, 0.486768, 0.56069, 0.679135, 0.87358", \
            "0.37394, 0.433717, 0.464973, 0.512141, 0.586067, 0.70451, 0.898952", \
            "0.405511, 0.465302, 0.49655, 0.543683, 0.617591, 0.736064, 0.930503", \
            "0.440307, 0.50012, 0.531355, 0.578501, 0.652404, 0.770847, 0.965294", \
            "0.47019, 0.530045, 0.561259, 0.608379, 0.682273, 0.800692, 0.995129" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044959, 0.096623, 0.131008, 0.18817, 0.285098, 0.449509, 0.72778", \
            "0.044957, 0.096622, 0.131047, 0.188788, 0.285423, 0.449732, 0.727866", \
            "0.044964, 0.096623, 0.131035, 0.188782, 0.28545, 0.449739, 0.727865", \
            "0.044978, 0.096599, 0.131025, 0.188776, 0.285473, 0.449725, 0.727862", \
            "0.045008, 0.09663, 0.1311, 0.18861, 0.28533, 0.44981, 0.72796", \
            "0.04508, 0.09663, 0.13096, 0.18874, 0.28537, 0.44974, 0.72787", \
            "0.04519, 0.09662, 0.13098, 0.18869, 0.28536, 0.4497, 0.72786" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.325378, 0.375631, 0.398089, 0.428604, 0.471497, 0.533119, 0.624669", \
            "0.355835, 0.406103, 0.428546, 0.459061, 0.501958, 0.563631, 0.65525", \
            "0.380884, 0.431154, 0.453601, 0.484112, 0.527007, 0.588681, 0.680287", \
            "0.417404, 0.467663, 0.490115, 0.520628, 0.563522, 0.625195, 0.716801", \
            "0.470838, 0.521102, 0.543535, 0.574047, 0.616937, 0.678604, 0.770204", \
            "0.549279, 0.599556, 0.621993, 0.652485, 0.695366, 0.75702, 0.848629", \
            "0.666478, 0.716745, 0.739177, 0.769645, 0.8125, 0.874132, 0.965706" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063283, 0.087591, 0.102848, 0.127188, 0.166721, 0.230492, 0.335892", \
            "0.063282, 0.087571, 0.102821, 0.127277, 0.16703, 0.23104, 0.336351", \
            "0.063296, 0.08757, 0.102819, 0.127273, 0.167039, 0.231175, 0.336312", \
            "0.063329, 0.087558, 0.102844, 0.127308, 0.167218, 0.231158, 0.336304", \
            "0.06338, 0.08759, 0.10282, 0.12725, 0.16698, 0.23122, 0.33629", \
            "0.06349, 0.08762, 0.10282, 0.12731, 0.167, 0.23098, 0.33631", \
            "0.06363, 0.0876, 0.1028, 0.12726, 0.16705, 0.23099, 0.33617" \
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
            "0.370062, 0.431428, 0.463055, 0.510051, 0.583342, 0.701281, 0.895509", \
            "0.399735, 0.461167, 0.492856, 0.539951, 0.61319, 0.731105, 0.925257", \
            "0.426964, 0.488399, 0.520111, 0.567159, 0.640429, 0.758345, 0.952501", \
            "0.467542, 0.528972, 0.560692, 0.607756, 0.681021, 0.798879, 0.993076", \
            "0.520542, 0.581955, 0.613671, 0.660747, 0.734035, 0.851881, 1.04607", \
            "0.585707, 0.647109, 0.678805, 0.725837, 0.799192, 0.917039, 1.11124", \
            "0.658076, 0.719386, 0.751036, 0.798062, 0.871308, 0.98919, 1.18341" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042847, 0.097669, 0.131646, 0.18786, 0.28399, 0.448423, 0.727217", \
            "0.042896, 0.09831, 0.132589, 0.188636, 0.28445, 0.448651, 0.72735", \
            "0.042891, 0.098383, 0.132196, 0.188381, 0.284448, 0.44865, 0.727362", \
            "0.042911, 0.098377, 0.132478, 0.188575, 0.284478, 0.448678, 0.72736", \
            "0.04284, 0.09808, 0.13256, 0.18875, 0.28449, 0.44861, 0.72736", \
            "0.04281, 0.09816, 0.13215, 0.18849, 0.28449, 0.44866, 0.72735", \
            "0.04262, 0.0981, 0.13246, 0.1883, 0.28428, 0.44861, 0.72734" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.392033, 0.442464, 0.465174, 0.495725, 0.538103, 0.598527, 0.68843", \
            "0.423965, 0.474432, 0.497133, 0.527818, 0.570336, 0.630811, 0.720686", \
            "0.455775, 0.506247, 0.52895, 0.559635, 0.602153, 0.662628, 0.752503", \
            "0.507581, 0.558007, 0.5808, 0.611433, 0.65395, 0.714423, 0.804297", \
            "0.5819, 0.632298, 0.655035, 0.685688, 0.728182, 0.78865, 0.878491", \
            "0.688983, 0.739326, 0.762, 0.792641, 0.835104, 0.895559, 0.985384", \
            "0.845476, 0.895631, 0.918292, 0.948779, 0.991143, 1.0515, 1.14129" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05641, 0.086191, 0.102308, 0.126627, 0.165094, 0.22749, 0.331944", \
            "0.056416, 0.086473, 0.102968, 0.127611, 0.166111, 0.228368, 0.332385", \
            "0.056445, 0.086477, 0.102973, 0.127616, 0.166117, 0.228371, 0.332388", \
            "0.056431, 0.08658, 0.1028, 0.127611, 0.166113, 0.228361, 0.332382", \
            "0.05635, 0.08639, 0.10266, 0.1276, 0.16619, 0.22824, 0.33233", \
            "0.05616, 0.08623, 0.10273, 0.12746, 0.16603, 0.2282, 0.33224", \
            "0.05581, 0.08578, 0.1022, 0.12683, 0.16561, 0.22772, 0.33214" \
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
            "0.43891, 0.499838, 0.531238, 0.577968, 0.651017, 0.768793, 0.962956", \
            "0.465094, 0.526224, 0.557666, 0.604456, 0.677445, 0.795161, 0.98929", \
            "0.484235, 0.545366, 0.5768, 0.623592, 0.696592, 0.814325, 1.00843", \
            "0.509708, 0.570827, 0.602243, 0.649045, 0.72206, 0.839748, 1.03388", \
            "0.541411, 0.602473, 0.633934, 0.680719, 0.753791, 0.871499, 1.06561", \
            "0.57663, 0.637762, 0.669181, 0.715979, 0.788983, 0.906719, 1.10082", \
            "0.607045, 0.668177, 0.699597, 0.746395, 0.8194, 0.937135, 1.13123" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043281, 0.097253, 0.130943, 0.187118, 0.283391, 0.448071, 0.727057", \
            "0.043267, 0.097878, 0.131896, 0.187946, 0.283692, 0.448273, 0.727149", \
            "0.043254, 0.097886, 0.131889, 0.187914, 0.283719, 0.448321, 0.72715", \
            "0.043249, 0.097881, 0.131608, 0.187881, 0.283732, 0.448282, 0.72714", \
            "0.04316, 0.09788, 0.132, 0.18761, 0.2839, 0.44832, 0.72721", \
            "0.04322, 0.0979, 0.13173, 0.1879, 0.28374, 0.44825, 0.72721", \
            "0.04322, 0.09789, 0.13173, 0.18789, 0.28374, 0.44822, 0.72715" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.461015, 0.511501, 0.534188, 0.564677, 0.606931, 0.667177, 0.756857", \
            "0.491467, 0.54207, 0.564868, 0.595436, 0.637739, 0.69799, 0.787623", \
            "0.516522, 0.567124, 0.589922, 0.620491, 0.662793, 0.723063, 0.812677", \
            "0.553101, 0.603685, 0.626476, 0.657092, 0.699381, 0.759636, 0.849247", \
            "0.606657, 0.657314, 0.680079, 0.710665, 0.75296, 0.813204, 0.902819", \
            "0.685339, 0.73594, 0.758742, 0.789309, 0.831612, 0.891862, 0.981497", \
            "0.803011, 0.85361, 0.876345, 0.906954, 0.949297, 1.00957, 1.09918" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.058183, 0.086886, 0.102671, 0.126699, 0.164872, 0.227097, 0.331486", \
            "0.058307, 0.087243, 0.103374, 0.127964, 0.166056, 0.227907, 0.331947", \
            "0.058306, 0.087245, 0.103374, 0.127965, 0.166055, 0.227871, 0.331854", \
            "0.058301, 0.087399, 0.103293, 0.128045, 0.165918, 0.227812, 0.33191", \
            "0.05824, 0.08729, 0.10339, 0.12801, 0.16592, 0.22784, 0.3319", \
            "0.05831, 0.08726, 0.10337, 0.12795, 0.16607, 0.22791, 0.33186", \
            "0.05817, 0.08744, 0.10365, 0.12798, 0.16624, 0.22788, 0.33186" \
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
            "0.0519417, 0.050903, 0.0508362, 0.0508909, 0.0510136, 0.0511788, 0.0513461", \
            "0.0519329, 0.0508751, 0.0507361, 0.0506608, 0.0509085, 0.0511147, 0.051302", \
            "0.0522134, 0.0511383, 0.050989, 0.0508877, 0.0511184, 0.0513166, 0.0515049", \
            "0.0531134, 0.0519299, 0.0517238, 0.0515845, 0.0517642, 0.0519314, 0.0521037", \
            "0.0555238, 0.0539579, 0.0536653, 0.0534401, 0.0535158, 0.0535899, 0.0537102", \
            "0.0608221, 0.0585881, 0.0581615, 0.0578202, 0.0577279, 0.0576121, 0.0576014", \
            "0.0720522, 0.0686754, 0.0680307, 0.0674785, 0.0670312, 0.0666523, 0.0664086" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0602185, 0.0571653, 0.0567816, 0.0565966, 0.0565269, 0.0565064, 0.0565036", \
            "0.0601769, 0.0571152, 0.0567274, 0.0565376, 0.0564672, 0.0564453, 0.0564441", \
            "0.060386, 0.0572977, 0.0568928, 0.0566901, 0.0566126, 0.0565924, 0.0565962", \
            "0.0612125, 0.0579968, 0.0575382, 0.0572839, 0.0571721, 0.0571389, 0.0571423", \
            "0.0636758, 0.060033, 0.059412, 0.0590156, 0.0587936, 0.058689, 0.0586551", \
            "0.0690421, 0.0647097, 0.0638092, 0.0631575, 0.0627247, 0.0624633, 0.0623279", \
            "0.0802563, 0.0748896, 0.0735261, 0.0724287, 0.0716071, 0.0710318, 0.0706723" \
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
            "0.0478633, 0.0467019, 0.0466435, 0.0466533, 0.046742, 0.0468883, 0.0470477", \
            "0.0476784, 0.0465067, 0.0463734, 0.0463432, 0.0465289, 0.0467122, 0.0468816", \
            "0.0479322, 0.0467604, 0.0466263, 0.0465961, 0.0467828, 0.0469651, 0.0471355", \
            "0.0487396, 0.0475618, 0.0474331, 0.0474029, 0.0475896, 0.0477719, 0.0479423", \
            "0.0506915, 0.0495273, 0.0493647, 0.0493354, 0.0495272, 0.0497125, 0.0498819", \
            "0.0549759, 0.0537972, 0.0536619, 0.0536306, 0.0538344, 0.0540036, 0.0541611", \
            "0.0639331, 0.0627498, 0.0626102, 0.0625799, 0.0627617, 0.062945, 0.0631174" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0645702, 0.0613326, 0.0608805, 0.0606306, 0.0605104, 0.0604583, 0.0604373", \
            "0.0644255, 0.0611927, 0.0607441, 0.0604987, 0.0603795, 0.0603225, 0.0602983", \
            "0.064679, 0.0614455, 0.0609964, 0.060751, 0.0606317, 0.0605745, 0.0605509", \
            "0.0654613, 0.0622271, 0.0617781, 0.0615321, 0.061413, 0.0613553, 0.0613315", \
            "0.0673493, 0.0641145, 0.0636645, 0.0634188, 0.0632992, 0.0632413, 0.0632173", \
            "0.071529, 0.0682918, 0.0678407, 0.0675936, 0.067473, 0.0674163, 0.06739", \
            "0.0803523, 0.0771111, 0.0766579, 0.0764096, 0.0762893, 0.0762314, 0.0762068" \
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
            "0.0499407, 0.0491378, 0.0491494, 0.0492301, 0.0493688, 0.049531, 0.0496854", \
            "0.0499132, 0.0491788, 0.0491553, 0.049221, 0.0493827, 0.0495599, 0.0497213", \
            "0.050162, 0.0494379, 0.0493952, 0.0494729, 0.0496336, 0.0498108, 0.0499692", \
            "0.0508713, 0.0501478, 0.0500959, 0.0501827, 0.0503484, 0.0505246, 0.050682", \
            "0.052637, 0.0519018, 0.0518865, 0.0519512, 0.052112, 0.0522952, 0.0524556", \
            "0.0566969, 0.0559673, 0.0559367, 0.0560344, 0.0562161, 0.0563583, 0.0565277", \
            "0.0654082, 0.0646846, 0.064661, 0.0647267, 0.0649154, 0.0650996, 0.065267" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0619132, 0.0590998, 0.0587988, 0.058681, 0.0586577, 0.0586719, 0.0586954", \
            "0.0618339, 0.0590274, 0.0587361, 0.0586249, 0.0585976, 0.0586005, 0.0586193", \
            "0.0620234, 0.0592171, 0.058926, 0.0588153, 0.058788, 0.0587908, 0.0588092", \
            "0.0626399, 0.0598358, 0.0595444, 0.0594341, 0.0594072, 0.0594097, 0.0594276", \
            "0.0642534, 0.0614534, 0.0611641, 0.0610562, 0.0610309, 0.0610338, 0.0610511", \
            "0.0680343, 0.0652454, 0.0649603, 0.0648523, 0.0648307, 0.0648328, 0.0648498", \
            "0.076341, 0.0735751, 0.0732979, 0.0731966, 0.0731774, 0.0731824, 0.0732" \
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
            "0.0457398, 0.0449341, 0.0449447, 0.0450265, 0.0451602, 0.0453085, 0.045452", \
            "0.0455597, 0.0448576, 0.0448186, 0.0448714, 0.0450191, 0.0451874, 0.0453339", \
            "0.0458158, 0.0451148, 0.0450725, 0.0451213, 0.045281, 0.0454483, 0.0455888", \
            "0.0466234, 0.0459053, 0.0458543, 0.045927, 0.0460918, 0.0462501, 0.0463926", \
            "0.0485564, 0.0478256, 0.0477949, 0.0478516, 0.0480134, 0.0481837, 0.0483282", \
            "0.0528329, 0.0521333, 0.0520631, 0.0521598, 0.0523296, 0.0524459, 0.0526004", \
            "0.0617708, 0.0610711, 0.0609994, 0.0610752, 0.061231, 0.0613973, 0.0615458" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0659262, 0.0630766, 0.0627656, 0.0626358, 0.0626001, 0.0626039, 0.0626195", \
            "0.0657752, 0.0629325, 0.0626336, 0.0625117, 0.0624685, 0.0624609, 0.0624728", \
            "0.0660225, 0.0631797, 0.0628807, 0.0627588, 0.0627157, 0.0627078, 0.0627196", \
            "0.0667952, 0.0639528, 0.0636541, 0.0635313, 0.0634884, 0.0634812, 0.0634925", \
            "0.0686662, 0.0658226, 0.065523, 0.0654009, 0.0653599, 0.0653529, 0.0653647", \
            "0.0728276, 0.0699855, 0.0696861, 0.0695625, 0.0695197, 0.0695112, 0.069523", \
            "0.081633, 0.0787896, 0.0784908, 0.0783656, 0.0783246, 0.0783173, 0.0783291" \
          );
        }
      }
    }
  }
  cell (cms_wtx_1) {
    area : 38.7072;
    cell_footprint : cms_wtx;
    dont_use : true;
    cell_leakage_power : 1.33995e+08;
    leakage_power () {
      value : 1.35817e+08;
      when : "!A";
    }
    leakage_power () {
      value : 1.32173e+08;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00237543;
      rise_capacitance : 0.00237572;
      fall_capacitance : 0.00237514;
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
            "0.0879396, 0.103065, 0.112393, 0.126393, 0.14776, 0.181198, 0.235505", \
            "0.120749, 0.135615, 0.144995, 0.15896, 0.180388, 0.213858, 0.268234", \
            "0.153419, 0.167667, 0.176697, 0.190712, 0.212022, 0.245446, 0.299744", \
            "0.203384, 0.216997, 0.226226, 0.240528, 0.262804, 0.296714, 0.350921", \
            "0.27435, 0.287762, 0.296582, 0.310751, 0.33351, 0.369234, 0.424305", \
            "0.374894, 0.388494, 0.397417, 0.411538, 0.433964, 0.470061, 0.527595", \
            "0.519347, 0.532986, 0.542269, 0.556893, 0.579883, 0.61591, 0.67406" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.057459, 0.072096, 0.084354, 0.105916, 0.143512, 0.20803, 0.322182", \
            "0.057806, 0.072422, 0.084658, 0.106148, 0.143667, 0.208126, 0.322155", \
            "0.060402, 0.074503, 0.08635, 0.107432, 0.144519, 0.208633, 0.322398", \
            "0.071487, 0.085092, 0.096171, 0.115723, 0.150881, 0.213167, 0.325062", \
            "0.083753, 0.099445, 0.111055, 0.130133, 0.163021, 0.22232, 0.331642", \
            "0.106, 0.11955, 0.13081, 0.15039, 0.18301, 0.23881, 0.34298", \
            "0.14856, 0.1576, 0.16577, 0.18192, 0.21306, 0.26856, 0.36608" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0801328, 0.0938868, 0.102296, 0.11484, 0.13429, 0.164547, 0.213252", \
            "0.111596, 0.125184, 0.133492, 0.146164, 0.165536, 0.195771, 0.244593", \
            "0.140484, 0.153691, 0.161968, 0.174633, 0.193979, 0.224314, 0.273035", \
            "0.180464, 0.193487, 0.201828, 0.215009, 0.23525, 0.26616, 0.315183", \
            "0.231118, 0.244396, 0.252863, 0.265988, 0.286782, 0.319099, 0.369201", \
            "0.290628, 0.304401, 0.313345, 0.327117, 0.348166, 0.381106, 0.433019", \
            "0.352527, 0.366537, 0.37609, 0.390782, 0.413244, 0.447159, 0.500025" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052064, 0.066444, 0.078066, 0.098011, 0.132022, 0.191684, 0.295331", \
            "0.052505, 0.066932, 0.078464, 0.098303, 0.132197, 0.191808, 0.295431", \
            "0.056603, 0.070083, 0.081114, 0.100331, 0.133602, 0.192674, 0.295833", \
            "0.067, 0.079966, 0.090408, 0.108525, 0.140151, 0.19756, 0.29886", \
            "0.080381, 0.093674, 0.104093, 0.121617, 0.15178, 0.206884, 0.305159", \
            "0.10417, 0.11466, 0.12396, 0.14097, 0.17065, 0.22385, 0.31694", \
            "0.14589, 0.1529, 0.15954, 0.17294, 0.20037, 0.25283, 0.34021" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256381, 0.0243673, 0.0235984, 0.0224063, 0.0204826, 0.0173621, 0.0123046", \
            "0.0255717, 0.024274, 0.023497, 0.0222949, 0.0203692, 0.0172627, 0.0121852", \
            "0.0259354, 0.0245396, 0.0237177, 0.0224736, 0.0205159, 0.0173874, 0.0123099", \
            "0.0272867, 0.0256989, 0.024776, 0.0234049, 0.0213272, 0.0180927, 0.0129452", \
            "0.0301433, 0.0283475, 0.0272926, 0.0257474, 0.0234538, 0.0200093, 0.0146818", \
            "0.0359724, 0.0339697, 0.0327647, 0.0309956, 0.0284109, 0.0246264, 0.018959", \
            "0.0479078, 0.0456691, 0.0442871, 0.04224, 0.0392653, 0.0350008, 0.0288333" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0291601, 0.0281476, 0.0275009, 0.02646, 0.0247346, 0.021913, 0.017272", \
            "0.0288807, 0.0278302, 0.0271756, 0.0261306, 0.0244113, 0.0215937, 0.0169627", \
            "0.0291004, 0.0279139, 0.0272082, 0.0261153, 0.0243619, 0.0215283, 0.0168873", \
            "0.0301407, 0.0287451, 0.0279345, 0.0267316, 0.0248642, 0.0219236, 0.0172126", \
            "0.0326323, 0.0310017, 0.0300521, 0.0286642, 0.0266108, 0.0234802, 0.0185892", \
            "0.0381025, 0.0362189, 0.0350943, 0.0334603, 0.031088, 0.0276374, 0.0224364", \
            "0.0496028, 0.0474853, 0.0461667, 0.0442247, 0.0414123, 0.0374517, 0.0317107" \
          );
        }
      }
    }
  }
  cell (cms_otx_1) {
    area : 41.9328;
    cell_footprint : cms_otx;
    dont_use : true;
    cell_leakage_power : 1.48213e+08;
    leakage_power () {
      value : 1.48524e+08;
      when : "!A";
    }
    leakage_power () {
      value : 1.47902e+08;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0146103;
      rise_capacitance : 0.0145832;
      fall_capacitance : 0.0146374;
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
            "0.0713759, 0.0781044, 0.0817443, 0.0868669, 0.0941474, 0.104577, 0.119806", \
            "0.0912592, 0.0975906, 0.101209, 0.106417, 0.113833, 0.124297, 0.139536", \
            "0.101463, 0.108861, 0.112987, 0.118891, 0.127225, 0.138876, 0.155137", \
            "0.10792, 0.116182, 0.121095, 0.128131, 0.138226, 0.152024, 0.171259", \
            "0.1034, 0.112429, 0.117837, 0.12585, 0.137329, 0.153564, 0.176326", \
            "0.0677324, 0.0776402, 0.0839013, 0.0931016, 0.10644, 0.125177, 0.151118", \
            "-0.0427038, -0.0320614, -0.0250463, -0.0144345, 0.00142321, 0.0236684, 0.0541742" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014523, 0.018156, 0.020553, 0.024405, 0.030528, 0.040201, 0.055588", \
            "0.015166, 0.018502, 0.021009, 0.024831, 0.030811, 0.040258, 0.055611", \
            "0.022905, 0.025796, 0.027816, 0.031071, 0.036662, 0.045486, 0.059709", \
            "0.032713, 0.035797, 0.038124, 0.041878, 0.047926, 0.057364, 0.071805", \
            "0.047629, 0.049862, 0.051958, 0.055758, 0.062346, 0.073131, 0.09041", \
            "0.07177, 0.07301, 0.07445, 0.07731, 0.08285, 0.09335, 0.11163", \
            "0.10835, 0.10864, 0.10922, 0.11156, 0.11586, 0.12459, 0.14133" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0880029, 0.100571, 0.107299, 0.11603, 0.126626, 0.139458, 0.155198", \
            "0.1185, 0.128874, 0.13427, 0.141502, 0.150799, 0.162394, 0.177281", \
            "0.142707, 0.151353, 0.156023, 0.162315, 0.170658, 0.181584, 0.19574", \
            "0.170227, 0.177684, 0.181897, 0.187766, 0.19587, 0.206823, 0.221451", \
            "0.203395, 0.211319, 0.215868, 0.222243, 0.231063, 0.242873, 0.258639", \
            "0.249834, 0.258802, 0.264093, 0.271732, 0.282395, 0.296755, 0.315601", \
            "0.311242, 0.321853, 0.328287, 0.337776, 0.351302, 0.369496, 0.393423" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044257, 0.046836, 0.048564, 0.050735, 0.053228, 0.056422, 0.061736", \
            "0.03605, 0.038064, 0.039465, 0.041384, 0.044139, 0.048557, 0.055969", \
            "0.029023, 0.031104, 0.032514, 0.034703, 0.038091, 0.043319, 0.051894", \
            "0.023989, 0.026367, 0.028114, 0.030993, 0.035471, 0.042176, 0.052137", \
            "0.030856, 0.031971, 0.033281, 0.035741, 0.039893, 0.046409, 0.056533", \
            "0.0448, 0.04555, 0.0467, 0.04888, 0.05302, 0.05963, 0.06967", \
            "0.06667, 0.06889, 0.07046, 0.0733, 0.07774, 0.0846, 0.09485" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0731398, 0.0755654, 0.0769005, 0.0785278, 0.0799729, 0.080068, 0.0773965", \
            "0.0761252, 0.0779097, 0.0790179, 0.0804552, 0.0817653, 0.0817704, 0.0789889", \
            "0.0826877, 0.0833373, 0.0838974, 0.0847158, 0.0854258, 0.0849709, 0.0818395", \
            "0.0986627, 0.0976123, 0.0971024, 0.0964497, 0.0954488, 0.0933639, 0.0890224", \
            "0.130297, 0.127699, 0.126019, 0.123517, 0.119837, 0.114512, 0.10686", \
            "0.180795, 0.179409, 0.177883, 0.174891, 0.16958, 0.161275, 0.149524", \
            "0.246342, 0.247236, 0.24918, 0.252168, 0.256907, 0.251843, 0.244881" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0846163, 0.0915618, 0.0955885, 0.101066, 0.10779, 0.114426, 0.118874", \
            "0.0899886, 0.0969622, 0.100921, 0.106267, 0.112692, 0.118909, 0.122757", \
            "0.0953272, 0.102097, 0.105995, 0.111272, 0.117673, 0.123819, 0.127397", \
            "0.0998942, 0.106009, 0.109627, 0.114691, 0.120985, 0.127322, 0.13133", \
            "0.106985, 0.111813, 0.114897, 0.119369, 0.125113, 0.131, 0.134848", \
            "0.114849, 0.118035, 0.120091, 0.123163, 0.127337, 0.131974, 0.135542", \
            "0.126006, 0.127442, 0.128378, 0.12981, 0.131914, 0.134591, 0.137169" \
          );
        }
      }
    }
  }
  cell (cms_rx_1) {
    area : 12.9024;
    cell_footprint : cms_rx;
    dont_use : true;
    cell_leakage_power : 1.01856e+08;
    leakage_power () {
      value : 1.00064e+08;
      when : "!A";
    }
    leakage_power () {
      value : 1.03648e+08;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0198945;
      rise_capacitance : 0.0197098;
      fall_capacitance : 0.0200792;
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
            "0.104958, 0.203408, 0.25183, 0.325779, 0.446117, 0.645962, 0.979041", \
            "0.120494, 0.218997, 0.267367, 0.341242, 0.461515, 0.661286, 0.994314", \
            "0.141944, 0.241355, 0.289894, 0.36372, 0.483902, 0.683591, 1.01655", \
            "0.172682, 0.290183, 0.34096, 0.415517, 0.535389, 0.734653, 1.06727", \
            "0.211766, 0.366953, 0.434299, 0.522515, 0.645584, 0.843672, 1.17525", \
            "0.264041, 0.4687, 0.56198, 0.685157, 0.848376, 1.06709, 1.397", \
            "0.33673, 0.605969, 0.733806, 0.905059, 1.13392, 1.43503, 1.83408" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045067, 0.132424, 0.187244, 0.281307, 0.445367, 0.725103, 1.19455", \
            "0.045203, 0.133936, 0.18836, 0.28183, 0.445533, 0.725282, 1.19463", \
            "0.052381, 0.136297, 0.189805, 0.282475, 0.445889, 0.725246, 1.19462", \
            "0.076524, 0.155034, 0.202073, 0.28842, 0.447749, 0.725561, 1.19466", \
            "0.1181, 0.215629, 0.26125, 0.333002, 0.47073, 0.73082, 1.19481", \
            "0.18708, 0.31686, 0.37847, 0.46258, 0.58454, 0.80216, 1.2189", \
            "0.30157, 0.47589, 0.56135, 0.67661, 0.83361, 1.05298, 1.40136" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.105461, 0.202427, 0.251835, 0.329926, 0.459674, 0.676053, 1.03689", \
            "0.119156, 0.216294, 0.26569, 0.343648, 0.473258, 0.689503, 1.05027", \
            "0.138273, 0.236649, 0.286073, 0.363887, 0.493344, 0.709365, 1.07007", \
            "0.163474, 0.280964, 0.332285, 0.410157, 0.539026, 0.754671, 1.11505", \
            "0.19169, 0.346222, 0.413946, 0.504243, 0.63465, 0.848625, 1.20776", \
            "0.222947, 0.426765, 0.519627, 0.642886, 0.8089, 1.04021, 1.3969", \
            "0.253616, 0.522187, 0.649124, 0.819362, 1.04772, 1.35227, 1.76913" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043008, 0.129551, 0.187457, 0.288551, 0.464032, 0.760417, 1.25569", \
            "0.043088, 0.131203, 0.188348, 0.289084, 0.46417, 0.760574, 1.25578", \
            "0.050979, 0.133117, 0.189886, 0.289579, 0.464309, 0.760585, 1.25578", \
            "0.075397, 0.152755, 0.201548, 0.294466, 0.465487, 0.760602, 1.25578", \
            "0.116787, 0.212909, 0.25948, 0.335995, 0.485461, 0.76436, 1.25581", \
            "0.18523, 0.31205, 0.373, 0.45864, 0.59005, 0.82745, 1.27667", \
            "0.29895, 0.46972, 0.55271, 0.66584, 0.82435, 1.05764, 1.44031" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00297906, 0.00225453, 0.00225758, 0.00226176, 0.00226831, 0.00227188, 0.00227518", \
            "0.00320686, 0.00261833, 0.00251139, 0.00248456, 0.00250511, 0.00251169, 0.00250598", \
            "0.00403389, 0.00299135, 0.00282441, 0.00274259, 0.00272313, 0.00271571, 0.00268801", \
            "0.00631471, 0.00414718, 0.00381224, 0.00355642, 0.00341896, 0.00331454, 0.00322084", \
            "0.0111011, 0.00750262, 0.00665367, 0.00608785, 0.00560139, 0.00526497, 0.00500527", \
            "0.0205552, 0.0152397, 0.0137478, 0.0124029, 0.0111825, 0.0101811, 0.00939536", \
            "0.0390944, 0.0323029, 0.0297779, 0.0270741, 0.0244187, 0.0219812, 0.0198455" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00531958, 0.00474918, 0.00476158, 0.00477478, 0.00478558, 0.00479258, 0.00479458", \
            "0.00549738, 0.00479698, 0.00478838, 0.00479258, 0.00480438, 0.00481938, 0.00482538", \
            "0.00630141, 0.00518001, 0.00510141, 0.00505661, 0.00503541, 0.00503141, 0.00502741", \
            "0.00854123, 0.00637883, 0.00612823, 0.00594343, 0.00581323, 0.00573223, 0.00568023", \
            "0.0132997, 0.00952527, 0.00888467, 0.00835887, 0.00794267, 0.00763067, 0.00741467", \
            "0.0227108, 0.0170664, 0.0156288, 0.014357, 0.0132538, 0.0123448, 0.0116248", \
            "0.0411299, 0.0338025, 0.0311559, 0.0284581, 0.0259069, 0.0236249, 0.0216649" \
          );
        }
      }
    }
  }
}

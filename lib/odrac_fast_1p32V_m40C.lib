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
      capacitance : 0.00237572;
      rise_capacitance : 0.00237598;
      fall_capacitance : 0.00237546;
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
            "0.0879844, 0.103054, 0.11244, 0.126439, 0.147804, 0.181247, 0.235559", \
            "0.120802, 0.135659, 0.145042, 0.159003, 0.180433, 0.213907, 0.268288", \
            "0.153469, 0.167713, 0.176744, 0.19076, 0.212067, 0.245495, 0.299797", \
            "0.203438, 0.21705, 0.226277, 0.240575, 0.262851, 0.296763, 0.350975", \
            "0.274417, 0.287817, 0.296635, 0.310805, 0.333565, 0.369287, 0.424359", \
            "0.374984, 0.38856, 0.39747, 0.411596, 0.434023, 0.470115, 0.527652", \
            "0.519472, 0.533084, 0.54235, 0.556964, 0.579946, 0.615971, 0.674119" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.057937, 0.072505, 0.084807, 0.106425, 0.144242, 0.209183, 0.321865", \
            "0.058279, 0.07286, 0.085112, 0.10664, 0.144438, 0.209278, 0.321834", \
            "0.060878, 0.074941, 0.086772, 0.10792, 0.145294, 0.209782, 0.322087", \
            "0.072083, 0.085596, 0.096664, 0.116238, 0.151656, 0.214313, 0.324741", \
            "0.084451, 0.100078, 0.111667, 0.130774, 0.163933, 0.223463, 0.331316", \
            "0.10669, 0.12026, 0.13157, 0.15128, 0.18404, 0.23991, 0.34266", \
            "0.14932, 0.1584, 0.16667, 0.18302, 0.21432, 0.26943, 0.36571" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.080203, 0.0939416, 0.102355, 0.114896, 0.134356, 0.164619, 0.213335", \
            "0.111658, 0.125239, 0.133549, 0.146223, 0.165602, 0.195845, 0.244678", \
            "0.140552, 0.15375, 0.16203, 0.174694, 0.194046, 0.224387, 0.273118", \
            "0.180542, 0.193553, 0.201893, 0.215078, 0.235323, 0.266237, 0.315268", \
            "0.231224, 0.244477, 0.25294, 0.266066, 0.286857, 0.319176, 0.36929", \
            "0.290779, 0.304515, 0.313447, 0.32721, 0.34825, 0.381191, 0.433127", \
            "0.352717, 0.366715, 0.376197, 0.390891, 0.413326, 0.447266, 0.500185" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052576, 0.066952, 0.078566, 0.098616, 0.133, 0.192278, 0.295101", \
            "0.053043, 0.067443, 0.078968, 0.098909, 0.133177, 0.192397, 0.295144", \
            "0.057124, 0.070579, 0.081622, 0.100945, 0.134577, 0.19325, 0.29558", \
            "0.067666, 0.080546, 0.090989, 0.109217, 0.141167, 0.198064, 0.298595", \
            "0.081144, 0.094408, 0.104855, 0.122526, 0.152912, 0.207204, 0.30491", \
            "0.10496, 0.11556, 0.12498, 0.14214, 0.17198, 0.22384, 0.31667", \
            "0.14731, 0.15419, 0.16084, 0.17432, 0.20163, 0.25237, 0.34" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0324991, 0.0311943, 0.0304004, 0.0291523, 0.0271366, 0.0238821, 0.0186246", \
            "0.0324307, 0.031102, 0.030295, 0.0290379, 0.0270242, 0.0237727, 0.0185152", \
            "0.0327934, 0.0313646, 0.0305147, 0.0292176, 0.0271689, 0.0239074, 0.0186299", \
            "0.0341217, 0.0325039, 0.031555, 0.0301349, 0.0279672, 0.0246027, 0.0192652", \
            "0.0369463, 0.0351195, 0.0340376, 0.0324484, 0.0300738, 0.0265093, 0.0210018", \
            "0.0427544, 0.0407137, 0.0394827, 0.0376656, 0.0350009, 0.0311064, 0.025269", \
            "0.0546378, 0.0523691, 0.0509671, 0.04887, 0.0458153, 0.0414408, 0.0351133" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0361961, 0.0351596, 0.0344869, 0.033403, 0.0315976, 0.028653, 0.023842", \
            "0.0359157, 0.0348402, 0.0341616, 0.0330706, 0.0312743, 0.0283337, 0.0235327", \
            "0.0361324, 0.0349229, 0.0341912, 0.0330513, 0.0312249, 0.0282683, 0.0234573", \
            "0.0371547, 0.0357352, 0.0349025, 0.0336576, 0.0317142, 0.0286636, 0.0237826", \
            "0.0396243, 0.0379687, 0.0369961, 0.0355662, 0.0334408, 0.0302102, 0.0251492", \
            "0.0450545, 0.0431519, 0.0420023, 0.0403403, 0.037898, 0.0343374, 0.0289864", \
            "0.0564728, 0.0543453, 0.0530167, 0.0510447, 0.0481823, 0.0441117, 0.0382207" \
          );
        }
      }
    }
  }
  cell (cms_otx_1) {
    area : 45.1584;
    cell_footprint : cms_otx;
    dont_use : true;
    cell_leakage_power : 1.62677e+08;
    leakage_power () {
      value : 1.61678e+08;
      when : "!A";
    }
    leakage_power () {
      value : 1.63676e+08;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0146296;
      rise_capacitance : 0.0146019;
      fall_capacitance : 0.0146574;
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
            "0.0707813, 0.0772593, 0.0808088, 0.0858135, 0.0929609, 0.10324, 0.118313", \
            "0.0899656, 0.0961009, 0.099601, 0.1047, 0.112019, 0.122393, 0.137514", \
            "0.0997013, 0.10693, 0.111018, 0.116853, 0.125142, 0.136723, 0.152979", \
            "0.105852, 0.11396, 0.118742, 0.125698, 0.135728, 0.1495, 0.168689", \
            "0.100615, 0.109473, 0.114886, 0.122726, 0.134107, 0.150208, 0.172885", \
            "0.0637435, 0.0735388, 0.0797367, 0.0888237, 0.102052, 0.120644, 0.146437", \
            "-0.0486147, -0.0380307, -0.0311201, -0.0204952, -0.00482415, 0.017279, 0.0476478" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014342, 0.017985, 0.020376, 0.024185, 0.030252, 0.039889, 0.05529", \
            "0.01554, 0.018692, 0.021043, 0.024881, 0.030823, 0.040221, 0.055475", \
            "0.023158, 0.026157, 0.028204, 0.031467, 0.036924, 0.04576, 0.059942", \
            "0.032834, 0.035914, 0.038204, 0.042031, 0.048408, 0.057787, 0.072228", \
            "0.047525, 0.049869, 0.051899, 0.055751, 0.0623, 0.073139, 0.090739", \
            "0.07117, 0.0726, 0.07412, 0.07704, 0.08269, 0.093, 0.1112", \
            "0.1064, 0.10717, 0.10816, 0.11018, 0.11474, 0.12377, 0.14018" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0893256, 0.10051, 0.106298, 0.113725, 0.122972, 0.134661, 0.149331", \
            "0.11862, 0.127451, 0.132203, 0.138551, 0.146898, 0.157584, 0.17167", \
            "0.141283, 0.148957, 0.15315, 0.158932, 0.166696, 0.176989, 0.190599", \
            "0.16822, 0.175289, 0.179303, 0.184956, 0.192735, 0.203317, 0.217653", \
            "0.201966, 0.209803, 0.214279, 0.220625, 0.229362, 0.241137, 0.256868", \
            "0.248927, 0.257836, 0.263063, 0.270717, 0.2814, 0.295762, 0.314655", \
            "0.310389, 0.320866, 0.327199, 0.33661, 0.349884, 0.368144, 0.392083" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040215, 0.041861, 0.043061, 0.044635, 0.046684, 0.049968, 0.056118", \
            "0.031912, 0.033386, 0.034469, 0.036206, 0.039074, 0.043826, 0.051721", \
            "0.025379, 0.027463, 0.028902, 0.031153, 0.034667, 0.040254, 0.049055", \
            "0.02275, 0.024961, 0.026701, 0.02952, 0.033912, 0.040592, 0.050506", \
            "0.030497, 0.031839, 0.033005, 0.035381, 0.039448, 0.045903, 0.055744", \
            "0.04412, 0.0451, 0.04622, 0.04835, 0.05246, 0.05898, 0.06897", \
            "0.0646, 0.06723, 0.06877, 0.07158, 0.07596, 0.08293, 0.0933" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0680433, 0.0694855, 0.0699687, 0.0701078, 0.069171, 0.0662529, 0.0609294", \
            "0.0709654, 0.0716916, 0.0719148, 0.0717899, 0.070613, 0.067445, 0.0618215", \
            "0.0772341, 0.0768573, 0.0765395, 0.0758046, 0.0740578, 0.0703897, 0.0643562", \
            "0.0923459, 0.0902611, 0.0889273, 0.0868514, 0.0835546, 0.0784965, 0.071393", \
            "0.120739, 0.117786, 0.115678, 0.112312, 0.107145, 0.0996974, 0.0899039", \
            "0.1657, 0.1646, 0.164513, 0.163887, 0.15987, 0.150662, 0.136578", \
            "0.264339, 0.262879, 0.262182, 0.261276, 0.256469, 0.256041, 0.233187" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0887643, 0.0946446, 0.0978592, 0.101973, 0.106521, 0.11013, 0.111116", \
            "0.0935154, 0.0993217, 0.10242, 0.106305, 0.110413, 0.113432, 0.113658", \
            "0.0976781, 0.103237, 0.106244, 0.11002, 0.113997, 0.116737, 0.116513", \
            "0.100966, 0.105651, 0.108279, 0.111646, 0.115234, 0.117714, 0.11765", \
            "0.106544, 0.109714, 0.11163, 0.114207, 0.117115, 0.119275, 0.119201", \
            "0.113778, 0.115249, 0.116134, 0.117362, 0.11883, 0.120029, 0.120115", \
            "0.127577, 0.127498, 0.127453, 0.127421, 0.127449, 0.127478, 0.127224" \
          );
        }
      }
    }
  }
  cell (cms_rx_1) {
    area : 17.7408;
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
      capacitance : 0.0200451;
      rise_capacitance : 0.0198611;
      fall_capacitance : 0.0202292;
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
            "0.160387, 0.206779, 0.237373, 0.287769, 0.372094, 0.512587, 0.746763", \
            "0.176412, 0.222818, 0.253433, 0.303869, 0.388251, 0.528681, 0.762827", \
            "0.199487, 0.245922, 0.276474, 0.326972, 0.411358, 0.551796, 0.785938", \
            "0.240404, 0.287213, 0.317817, 0.368336, 0.452611, 0.593095, 0.827241", \
            "0.294937, 0.342725, 0.373276, 0.423706, 0.508137, 0.648591, 0.882715", \
            "0.368363, 0.417944, 0.448518, 0.498903, 0.583287, 0.723756, 0.957882", \
            "0.469572, 0.522353, 0.552914, 0.603267, 0.687539, 0.82798, 1.06206" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012554, 0.073541, 0.117904, 0.191566, 0.315035, 0.520891, 0.864004", \
            "0.01257, 0.07403, 0.118702, 0.192204, 0.315446, 0.521075, 0.864178", \
            "0.012639, 0.074152, 0.118755, 0.192205, 0.315446, 0.521084, 0.864176", \
            "0.013757, 0.074004, 0.118726, 0.192058, 0.315291, 0.521074, 0.864179", \
            "0.015913, 0.073877, 0.118463, 0.191842, 0.315397, 0.5211, 0.86417", \
            "0.01894, 0.07478, 0.11872, 0.1921, 0.31551, 0.52113, 0.86419", \
            "0.02317, 0.0768, 0.11948, 0.19272, 0.31562, 0.5212, 0.8642" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157373, 0.209668, 0.24421, 0.30117, 0.396497, 0.555313, 0.819987", \
            "0.171504, 0.22381, 0.258456, 0.315441, 0.410676, 0.569507, 0.83413", \
            "0.192416, 0.24474, 0.279421, 0.336399, 0.431661, 0.590459, 0.85509", \
            "0.226367, 0.279056, 0.313739, 0.370735, 0.466026, 0.624778, 0.889415", \
            "0.266947, 0.320483, 0.355026, 0.41212, 0.5074, 0.666125, 0.93075", \
            "0.313758, 0.368647, 0.403257, 0.460235, 0.555492, 0.714244, 0.978841", \
            "0.362839, 0.420218, 0.454818, 0.51188, 0.607092, 0.765817, 1.03034" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012625, 0.079204, 0.127071, 0.206436, 0.339489, 0.561325, 0.931049", \
            "0.012643, 0.07944, 0.127701, 0.207, 0.339895, 0.561569, 0.931208", \
            "0.012754, 0.079664, 0.127645, 0.206985, 0.339889, 0.561579, 0.931176", \
            "0.013801, 0.079788, 0.127841, 0.20696, 0.339753, 0.561526, 0.931204", \
            "0.015686, 0.079998, 0.128049, 0.206915, 0.339892, 0.56155, 0.93121", \
            "0.01862, 0.08057, 0.12817, 0.20737, 0.33999, 0.56158, 0.93122", \
            "0.02247, 0.08236, 0.12893, 0.20776, 0.34035, 0.56169, 0.93128" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00972136, 0.0099938, 0.0100658, 0.010105, 0.0101265, 0.010141, 0.0101552", \
            "0.00992817, 0.0101916, 0.0102197, 0.0102298, 0.0102943, 0.0103228, 0.010336", \
            "0.0106142, 0.0108586, 0.0108987, 0.0109148, 0.0109803, 0.0110108, 0.011028", \
            "0.012524, 0.0127295, 0.0127535, 0.0127897, 0.0128712, 0.0129067, 0.0129308", \
            "0.0167265, 0.0168679, 0.016851, 0.0169451, 0.0170106, 0.0170711, 0.0170953", \
            "0.0252766, 0.0253481, 0.0253281, 0.0253673, 0.0255088, 0.0255713, 0.0255954", \
            "0.0421519, 0.0421134, 0.0421534, 0.0421196, 0.0422591, 0.0423316, 0.0423757" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0121986, 0.0125812, 0.0126336, 0.0126688, 0.0126916, 0.0127046, 0.0127146", \
            "0.0123574, 0.012749, 0.0127944, 0.0128286, 0.0128494, 0.0128634, 0.0128754", \
            "0.0130264, 0.013414, 0.0134594, 0.0134936, 0.0135204, 0.0135344, 0.0135474", \
            "0.0148963, 0.0152539, 0.0153063, 0.0153475, 0.0153783, 0.0153973, 0.0154103", \
            "0.0190837, 0.0193823, 0.0194497, 0.0194969, 0.0195337, 0.0195597, 0.0195747", \
            "0.0276319, 0.0278505, 0.0279199, 0.0279811, 0.0280279, 0.0280549, 0.0280749", \
            "0.0444762, 0.0445948, 0.0446622, 0.0447244, 0.0447772, 0.0448152, 0.0448452" \
          );
        }
      }
    }
  }
}

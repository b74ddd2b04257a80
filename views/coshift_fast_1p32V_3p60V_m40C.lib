/* coshift level-shifter library, corner fast_1p32V_3p60V_m40C: mos ff, -40 C,
   VDDL 1.32 V, VDDH 3.6 V.  Written by flow/char.py from the Magic-extracted
   netlists (build/pex) with ngspice; do not edit by hand.
   Every edge starts from the settled DC state (operating point) of the level it leaves.
   Thresholds: delays from an input at 50 % of its own supply (related_power_pin) to an
   output at 50 % of its own supply; transitions 20 % to 80 % of the pin's own supply.
   internal_power: energy per output edge drawn from each supply (related_pg_pin) over
   20 ns from the start of the input edge, the settled static current of the
   state before and after the input's 50 % point removed, and 1/2 C V^2 of the load removed
   from the output's supply.  leakage_power: operating-point currents per state.
   max_transition / max_capacitance: from the characterisation (flow/char.py limits()). */
library (coshift_fast_1p32V_3p60V_m40C) {
  comment : "coshift level shifters, fast_1p32V_3p60V_m40C";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.32);
  voltage_map (VDDH, 3.6);
  voltage_map (VSS, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (coshift_fast_1p32V_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : coshift_fast_1p32V_3p60V_m40C;
  lu_table_template (coshift_delay_6x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
  }
  power_lut_template (coshift_energy_6x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
  }
  cell (lsup_cm_x1) {
    area : 39.9168;
    cell_footprint : "LH";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 1.01861e+08;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 63.7809;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.03721e+08;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 26.6662;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 5.67011;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      std_cell_main_rail : true;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      max_transition : 2.5074;
      capacitance : 0.00909553;
      rise_capacitance : 0.00910141;
      fall_capacitance : 0.00908964;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDH + VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.108;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.227399, 0.257778, 0.357079, 0.43785, 0.572159, 0.79725", \
            "0.250249, 0.280507, 0.379832, 0.460703, 0.595094, 0.820238", \
            "0.343206, 0.372839, 0.471583, 0.552517, 0.686975, 0.912196", \
            "0.459178, 0.489588, 0.587006, 0.666894, 0.800458, 1.02502", \
            "0.666721, 0.70299, 0.808113, 0.885941, 1.01715, 1.23961", \
            "0.930843, 0.974235, 1.09442, 1.17382, 1.30176, 1.52098" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0436789, 0.0695034, 0.186909, 0.297062, 0.483036, 0.795047", \
            "0.0431751, 0.0690031, 0.186643, 0.296936, 0.482964, 0.795001", \
            "0.0409707, 0.0668088, 0.185522, 0.296342, 0.482583, 0.794748", \
            "0.0455357, 0.0704986, 0.185947, 0.296039, 0.482227, 0.794493", \
            "0.0627409, 0.0897802, 0.197733, 0.300693, 0.482814, 0.794483", \
            "0.0870289, 0.118147, 0.224521, 0.318103, 0.489329, 0.795773" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.301749, 0.330455, 0.4174, 0.481645, 0.587211, 0.764302", \
            "0.321572, 0.350215, 0.437098, 0.501319, 0.606873, 0.783965", \
            "0.349834, 0.37849, 0.465318, 0.5295, 0.635031, 0.812118", \
            "0.369167, 0.397935, 0.484992, 0.549213, 0.654732, 0.831806", \
            "0.404729, 0.433588, 0.520704, 0.584884, 0.690409, 0.867538", \
            "0.451842, 0.481162, 0.569007, 0.633173, 0.738592, 0.915603" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0397329, 0.0616156, 0.145183, 0.223097, 0.3589, 0.590655", \
            "0.0398529, 0.061698, 0.145247, 0.223126, 0.358908, 0.590657", \
            "0.0400161, 0.0618684, 0.145353, 0.223175, 0.358922, 0.590659", \
            "0.0403616, 0.0622784, 0.14572, 0.223394, 0.359012, 0.590674", \
            "0.0408038, 0.0627539, 0.145947, 0.223522, 0.359141, 0.590881", \
            "0.042384, 0.0645653, 0.147206, 0.224171, 0.359342, 0.590889" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "-0.00138242, -0.00138242, -0.00138238, -0.00138238, -0.00138236, -0.00138236", \
            "-0.00129221, -0.00129221, -0.00129222, -0.00129222, -0.00129222, -0.00129222", \
            "0.000577521, 0.000577521, 0.00057752, 0.00057752, 0.000577519, 0.000577516", \
            "0.00319946, 0.00319946, 0.00319946, 0.00319946, 0.00319946, 0.00319944", \
            "0.0100921, 0.0100921, 0.0100921, 0.0100921, 0.0100921, 0.0100921", \
            "0.0235304, 0.0235304, 0.0235304, 0.0235304, 0.0235304, 0.0235304" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00846458, 0.00846466, 0.00846476, 0.00846477, 0.00846486, 0.00846481", \
            "0.00878329, 0.00878329, 0.00878327, 0.00878329, 0.00878337, 0.0087833", \
            "0.0108495, 0.0108495, 0.0108495, 0.0108495, 0.0108495, 0.0108495", \
            "0.0135697, 0.0135697, 0.0135695, 0.0135695, 0.0135697, 0.0135695", \
            "0.020576, 0.020576, 0.0205758, 0.020576, 0.020576, 0.020576", \
            "0.0341018, 0.0341018, 0.0341018, 0.0341018, 0.0341019, 0.0341018" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.153214, 0.172879, 0.285937, 0.385642, 0.551933, 0.831337", \
            "0.147733, 0.167541, 0.280957, 0.38081, 0.547224, 0.826706", \
            "0.137064, 0.157462, 0.271668, 0.371762, 0.538388, 0.818058", \
            "0.139634, 0.158937, 0.270692, 0.369761, 0.535505, 0.81453", \
            "0.154641, 0.16988, 0.275554, 0.372185, 0.535517, 0.812451", \
            "0.178642, 0.190568, 0.286958, 0.380375, 0.540164, 0.81357" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0647702, 0.0335942, -0.0905698, -0.19263, -0.360606, -0.641154", \
            "0.0590401, 0.0277921, -0.0964799, -0.198612, -0.366588, -0.647136", \
            "0.0523741, 0.0210541, -0.103398, -0.205566, -0.373578, -0.654126", \
            "0.0479132, 0.0165572, -0.108075, -0.210279, -0.378327, -0.658875", \
            "0.0399413, 0.0084413, -0.116371, -0.218647, -0.386731, -0.667315", \
            "0.0292604, -0.00252765, -0.128024, -0.230516, -0.398708, -0.6794" \
          );
        }
      }
    }
  }
  cell (lsup_fb_x1) {
    area : 43.5456;
    cell_footprint : "LH";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 50.8299;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 63.7809;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 6.0993;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 26.6662;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 5.1134;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      std_cell_main_rail : true;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      max_transition : 2.5074;
      capacitance : 0.0074399;
      rise_capacitance : 0.00749058;
      fall_capacitance : 0.00738923;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDH + VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.108;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.405816, 0.447736, 0.640233, 0.804382, 1.07613, 1.52994", \
            "0.438123, 0.480154, 0.672733, 0.836808, 1.10846, 1.56219", \
            "0.518109, 0.560389, 0.753333, 0.917183, 1.1884, 1.64172", \
            "0.581919, 0.6243, 0.817585, 0.981426, 1.2524, 1.70539", \
            "0.687272, 0.729799, 0.923688, 1.08763, 1.35831, 1.81073", \
            "0.803313, 0.846392, 1.04008, 1.20374, 1.47385, 1.92547" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0595207, 0.115226, 0.379848, 0.605141, 0.977956, 1.60254", \
            "0.0595319, 0.115227, 0.37985, 0.605142, 0.977956, 1.60254", \
            "0.0595366, 0.11523, 0.379849, 0.605143, 0.977957, 1.60253", \
            "0.0595438, 0.115233, 0.37985, 0.605144, 0.977957, 1.60253", \
            "0.0596317, 0.115284, 0.379861, 0.60515, 0.977963, 1.60253", \
            "0.0611481, 0.116372, 0.379992, 0.605204, 0.977977, 1.60254" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.337927, 0.366176, 0.469798, 0.553849, 0.692587, 0.924832", \
            "0.362492, 0.390757, 0.494398, 0.578463, 0.717222, 0.949489", \
            "0.396483, 0.424734, 0.528344, 0.612411, 0.751185, 0.983473", \
            "0.41987, 0.448112, 0.551691, 0.635757, 0.774538, 1.00684", \
            "0.461496, 0.489764, 0.593316, 0.677343, 0.816082, 1.04833", \
            "0.515188, 0.543573, 0.647175, 0.731177, 0.869907, 1.10218" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0487163, 0.0726435, 0.191473, 0.299304, 0.480611, 0.78569", \
            "0.048685, 0.0726068, 0.191423, 0.299254, 0.480563, 0.785648", \
            "0.0486654, 0.0725929, 0.191401, 0.299227, 0.480532, 0.785617", \
            "0.0487282, 0.0726321, 0.191404, 0.29923, 0.480527, 0.78561", \
            "0.0488689, 0.0727731, 0.19147, 0.299241, 0.480495, 0.785568", \
            "0.0492644, 0.0731407, 0.191643, 0.299361, 0.480592, 0.785613" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "-0.0015923, -0.00158946, -0.0015855, -0.00158463, -0.00158402, -0.00158365", \
            "-0.00157167, -0.00157258, -0.00157328, -0.00157324, -0.00157313, -0.001573", \
            "0.000209538, 0.000208696, 0.000206822, 0.000206219, 0.000205771, 0.000205475", \
            "0.00277646, 0.00277587, 0.00277414, 0.0027734, 0.00277274, 0.00277221", \
            "0.00959641, 0.00959609, 0.00959493, 0.00959426, 0.00959352, 0.0095928", \
            "0.0229562, 0.0229578, 0.0229603, 0.0229605, 0.0229605, 0.0229603" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0133627, 0.0133668, 0.0133706, 0.0133714, 0.0133719, 0.0133723", \
            "0.0136042, 0.0136033, 0.0136029, 0.0136029, 0.013603, 0.013603", \
            "0.0155811, 0.0155799, 0.0155782, 0.0155778, 0.0155775, 0.0155774", \
            "0.0182417, 0.0182407, 0.0182389, 0.0182384, 0.018238, 0.0182378", \
            "0.0251577, 0.0251577, 0.0251569, 0.0251565, 0.0251562, 0.025156", \
            "0.0385709, 0.0385736, 0.0385788, 0.0385811, 0.0385832, 0.0385846" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.134496, 0.159788, 0.281912, 0.38678, 0.560419, 0.850629", \
            "0.134105, 0.159388, 0.281513, 0.38637, 0.559998, 0.850201", \
            "0.133772, 0.159044, 0.281171, 0.385988, 0.559515, 0.849636", \
            "0.133644, 0.158904, 0.281066, 0.385884, 0.559332, 0.849348", \
            "0.133991, 0.159219, 0.281577, 0.386427, 0.559728, 0.849503", \
            "0.139124, 0.163702, 0.285509, 0.390143, 0.563094, 0.852404" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.179699, 0.152996, 0.0337614, -0.0669731, -0.233669, -0.513002", \
            "0.179194, 0.152544, 0.0334212, -0.0672553, -0.23389, -0.51317", \
            "0.178928, 0.152282, 0.0331415, -0.0675235, -0.234129, -0.513372", \
            "0.178136, 0.151723, 0.0328988, -0.0677676, -0.234367, -0.513596", \
            "0.176239, 0.149678, 0.0308321, -0.0695748, -0.235718, -0.514241", \
            "0.175986, 0.149268, 0.0300066, -0.0706591, -0.237139, -0.516045" \
          );
        }
      }
    }
  }
  cell (lsup_kp_x1) {
    area : 74.3904;
    cell_footprint : "LH";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 62.3631;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 63.7809;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 24.2736;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 26.6662;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 10.0055;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      std_cell_main_rail : true;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
      max_transition : 2.5074;
      capacitance : 0.014764;
      rise_capacitance : 0.0147722;
      fall_capacitance : 0.0147557;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDH + VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.108;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.39604, 0.416216, 0.507737, 0.586342, 0.717049, 0.936006", \
            "0.423568, 0.443799, 0.535299, 0.613877, 0.744597, 0.963578", \
            "0.493976, 0.514419, 0.606039, 0.684328, 0.814602, 1.03318", \
            "0.555555, 0.57611, 0.668029, 0.746303, 0.876364, 1.09462", \
            "0.671145, 0.69184, 0.784291, 0.862724, 0.992622, 1.21048", \
            "0.829518, 0.850322, 0.943185, 1.02182, 1.15175, 1.36921" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.044807, 0.0705154, 0.197077, 0.305861, 0.48575, 0.787054", \
            "0.0448119, 0.0705224, 0.197074, 0.305861, 0.48575, 0.787052", \
            "0.0448069, 0.0705277, 0.197078, 0.30586, 0.485751, 0.787051", \
            "0.0447858, 0.0705185, 0.197079, 0.305861, 0.485752, 0.787051", \
            "0.0447853, 0.0704664, 0.196875, 0.305545, 0.485513, 0.786892", \
            "0.0450335, 0.070618, 0.196991, 0.305728, 0.485521, 0.786642" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.294964, 0.316095, 0.39601, 0.45988, 0.565179, 0.741979", \
            "0.322997, 0.344125, 0.424065, 0.48796, 0.593279, 0.770087", \
            "0.368114, 0.389235, 0.469164, 0.53309, 0.638462, 0.815318", \
            "0.401525, 0.422621, 0.502487, 0.566472, 0.671914, 0.848839", \
            "0.458672, 0.479783, 0.559755, 0.623718, 0.729124, 0.905966", \
            "0.531807, 0.552929, 0.632976, 0.696994, 0.80247, 0.97941" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0516368, 0.0704843, 0.160215, 0.241293, 0.378819, 0.61259", \
            "0.0516189, 0.0704709, 0.160202, 0.241286, 0.37882, 0.612617", \
            "0.0516405, 0.0704953, 0.160222, 0.241291, 0.378836, 0.612695", \
            "0.0516337, 0.0704414, 0.160123, 0.241227, 0.378844, 0.612728", \
            "0.0517676, 0.0705795, 0.160111, 0.241087, 0.378518, 0.612392", \
            "0.0520432, 0.0708115, 0.160247, 0.241233, 0.378772, 0.612641" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "-0.00298719, -0.00298575, -0.00298311, -0.00298239, -0.00298186, -0.00298146", \
            "-0.0031038, -0.00310424, -0.00310454, -0.00310456, -0.00310454, -0.00310453", \
            "-0.00162812, -0.00162801, -0.00162818, -0.00162826, -0.00162833, -0.00162837", \
            "0.000699666, 0.000699342, 0.000699278, 0.000699233, 0.000699179, 0.000699113", \
            "0.00716295, 0.00716266, 0.00716267, 0.00716265, 0.00716262, 0.00716259", \
            "0.0201516, 0.0201517, 0.0201517, 0.0201517, 0.0201517, 0.0201517" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0192449, 0.0192462, 0.0192479, 0.0192483, 0.0192487, 0.0192488", \
            "0.0193877, 0.0193878, 0.0193881, 0.0193882, 0.0193883, 0.0193885", \
            "0.0212692, 0.0212693, 0.0212693, 0.0212693, 0.0212693, 0.0212693", \
            "0.0238548, 0.0238548, 0.0238548, 0.0238548, 0.0238548, 0.0238548", \
            "0.0306307, 0.0306307, 0.0306307, 0.0306307, 0.0306308, 0.0306308", \
            "0.0438644, 0.0438644, 0.043864, 0.0438639, 0.0438639, 0.0438639" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.300891, 0.327339, 0.449975, 0.554364, 0.727185, 1.01606", \
            "0.297845, 0.324283, 0.446979, 0.551426, 0.724327, 1.01326", \
            "0.297758, 0.324194, 0.446893, 0.5513, 0.724122, 1.013", \
            "0.299849, 0.326289, 0.448967, 0.553345, 0.726066, 1.01483", \
            "0.30672, 0.333183, 0.456102, 0.560606, 0.733291, 1.02183", \
            "0.321964, 0.348469, 0.471672, 0.576299, 0.748915, 1.0371" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.305081, 0.273272, 0.134502, 0.0207848, -0.162136, -0.458708", \
            "0.304209, 0.272477, 0.133932, 0.0203626, -0.162383, -0.458766", \
            "0.30319, 0.271409, 0.132858, 0.0194446, -0.162999, -0.458959", \
            "0.303023, 0.271359, 0.133065, 0.019806, -0.162423, -0.458122", \
            "0.30094, 0.269701, 0.133223, 0.0210368, -0.160221, -0.455466", \
            "0.302283, 0.270931, 0.134542, 0.0226806, -0.157793, -0.451587" \
          );
        }
      }
    }
  }
}

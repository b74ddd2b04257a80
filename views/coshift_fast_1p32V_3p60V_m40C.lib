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
      capacitance : 0.00909682;
      rise_capacitance : 0.00910271;
      fall_capacitance : 0.00909093;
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
            "0.227444, 0.25782, 0.357117, 0.437889, 0.572199, 0.797291", \
            "0.250255, 0.28051, 0.379833, 0.460705, 0.595096, 0.82024", \
            "0.343208, 0.372839, 0.471581, 0.552515, 0.686975, 0.912197", \
            "0.459179, 0.489588, 0.587004, 0.666891, 0.800457, 1.02502", \
            "0.666718, 0.70299, 0.80811, 0.885938, 1.01715, 1.23961", \
            "0.930842, 0.974234, 1.09442, 1.17381, 1.30176, 1.52098" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0436388, 0.0694771, 0.186906, 0.297061, 0.48304, 0.795054", \
            "0.0431394, 0.0689853, 0.186641, 0.29694, 0.482964, 0.795004", \
            "0.0409342, 0.0667924, 0.185518, 0.296349, 0.482586, 0.794755", \
            "0.0454878, 0.0704812, 0.185946, 0.296041, 0.482233, 0.794504", \
            "0.0627245, 0.0897652, 0.197726, 0.300694, 0.482818, 0.794491", \
            "0.0870505, 0.118144, 0.22452, 0.318106, 0.489336, 0.795795" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.301785, 0.330483, 0.417412, 0.481646, 0.587208, 0.764331", \
            "0.321601, 0.350246, 0.43711, 0.501321, 0.606871, 0.783994", \
            "0.349863, 0.378521, 0.46533, 0.529502, 0.635028, 0.812146", \
            "0.369197, 0.397967, 0.485004, 0.549215, 0.654729, 0.831835", \
            "0.404759, 0.43362, 0.520716, 0.584885, 0.690406, 0.867566", \
            "0.451874, 0.481194, 0.569022, 0.633177, 0.73859, 0.915635" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0397157, 0.0615846, 0.145183, 0.223099, 0.358902, 0.590659", \
            "0.0398045, 0.0616838, 0.145244, 0.22313, 0.358916, 0.59066", \
            "0.0399628, 0.0618536, 0.14535, 0.223172, 0.358928, 0.590663", \
            "0.0403189, 0.0622648, 0.145711, 0.223392, 0.35902, 0.590676", \
            "0.0407818, 0.0627342, 0.145941, 0.223521, 0.35914, 0.590886", \
            "0.0423642, 0.0645429, 0.147202, 0.224171, 0.359342, 0.590889" \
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
            "-0.00138795, -0.00138793, -0.00138791, -0.00138789, -0.00138789, -0.00138789", \
            "-0.00129273, -0.00129273, -0.00129274, -0.00129274, -0.00129274, -0.00129275", \
            "0.000577506, 0.000577506, 0.000577504, 0.000577503, 0.000577502, 0.0005775", \
            "0.00319959, 0.00319959, 0.00319959, 0.00319959, 0.00319959, 0.00319959", \
            "0.0100925, 0.0100925, 0.0100925, 0.0100925, 0.0100925, 0.0100925", \
            "0.0235312, 0.0235312, 0.0235312, 0.0235312, 0.0235312, 0.0235312" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0084751, 0.00847517, 0.00847518, 0.00847516, 0.00847522, 0.0084753", \
            "0.00878323, 0.00878323, 0.00878316, 0.00878312, 0.00878317, 0.00878323", \
            "0.0108498, 0.0108498, 0.0108497, 0.0108496, 0.0108497, 0.0108498", \
            "0.0135701, 0.0135701, 0.0135699, 0.0135699, 0.0135701, 0.0135701", \
            "0.0205769, 0.0205769, 0.0205768, 0.0205768, 0.0205768, 0.0205769", \
            "0.0341027, 0.0341027, 0.0341027, 0.0341027, 0.0341027, 0.0341028" \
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
            "0.153233, 0.172897, 0.285955, 0.38566, 0.551951, 0.831355", \
            "0.147736, 0.167543, 0.280957, 0.380814, 0.547227, 0.82671", \
            "0.137064, 0.157462, 0.271668, 0.371762, 0.538388, 0.818058", \
            "0.139633, 0.158936, 0.270692, 0.369761, 0.535505, 0.81453", \
            "0.154637, 0.169872, 0.27555, 0.372182, 0.535514, 0.812447", \
            "0.178634, 0.190561, 0.286951, 0.380368, 0.540164, 0.81357" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0647702, 0.0335942, -0.0905698, -0.19263, -0.360606, -0.641154", \
            "0.0590401, 0.0277921, -0.0964799, -0.198612, -0.366588, -0.647136", \
            "0.0523741, 0.0210541, -0.103398, -0.205566, -0.373578, -0.654126", \
            "0.0479132, 0.0165212, -0.108075, -0.210279, -0.378327, -0.658875", \
            "0.0399413, 0.0084413, -0.116371, -0.218647, -0.386731, -0.667315", \
            "0.0292604, -0.00256365, -0.128024, -0.230516, -0.398708, -0.6794" \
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
      capacitance : 0.00744084;
      rise_capacitance : 0.00749163;
      fall_capacitance : 0.00739005;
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
            "0.405844, 0.447771, 0.640268, 0.804412, 1.07616, 1.52997", \
            "0.438117, 0.480154, 0.672733, 0.836804, 1.10845, 1.5622", \
            "0.5181, 0.560386, 0.753329, 0.917173, 1.18839, 1.64173", \
            "0.581907, 0.624296, 0.817577, 0.98141, 1.25238, 1.70539", \
            "0.687261, 0.729798, 0.923681, 1.08761, 1.35828, 1.81074", \
            "0.803295, 0.846386, 1.04006, 1.2037, 1.47379, 1.92546" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0595029, 0.115219, 0.379848, 0.605142, 0.977962, 1.60256", \
            "0.0595043, 0.115219, 0.37985, 0.605144, 0.977962, 1.60255", \
            "0.059508, 0.115223, 0.37985, 0.605144, 0.97796, 1.60259", \
            "0.0595166, 0.115228, 0.379849, 0.605153, 0.977963, 1.60257", \
            "0.0596029, 0.115277, 0.379863, 0.605175, 0.977969, 1.60257", \
            "0.0611253, 0.116363, 0.379993, 0.605216, 0.977989, 1.60258" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.337934, 0.366179, 0.469805, 0.553852, 0.692599, 0.924842", \
            "0.362488, 0.390747, 0.494392, 0.578453, 0.717221, 0.949485", \
            "0.396482, 0.424727, 0.528339, 0.612403, 0.751185, 0.983471", \
            "0.419867, 0.448104, 0.551686, 0.635748, 0.774538, 1.00684", \
            "0.461497, 0.489759, 0.593314, 0.677337, 0.816085, 1.04834", \
            "0.515194, 0.543574, 0.647181, 0.731179, 0.869918, 1.10219" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0486829, 0.0726248, 0.191469, 0.299304, 0.480612, 0.785703", \
            "0.0486466, 0.0725883, 0.191422, 0.299254, 0.480565, 0.78567", \
            "0.0486286, 0.0725755, 0.191399, 0.299227, 0.480535, 0.785624", \
            "0.0486935, 0.0726147, 0.191401, 0.299229, 0.480529, 0.785616", \
            "0.0488384, 0.0727542, 0.191465, 0.299241, 0.480494, 0.785592", \
            "0.0492388, 0.0731226, 0.191638, 0.29936, 0.480593, 0.785623" \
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
            "-0.00159928, -0.00159645, -0.00159253, -0.00159166, -0.00159105, -0.00159066", \
            "-0.00157196, -0.00157288, -0.00157357, -0.00157353, -0.00157342, -0.00157332", \
            "0.000209449, 0.000208585, 0.000206724, 0.000206121, 0.000205666, 0.000205357", \
            "0.00277653, 0.00277591, 0.00277418, 0.00277344, 0.00277278, 0.00277224", \
            "0.00959676, 0.00959646, 0.0095953, 0.00959463, 0.00959389, 0.00959317", \
            "0.0229571, 0.0229585, 0.0229611, 0.0229614, 0.0229614, 0.0229612" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.013372, 0.0133761, 0.01338, 0.0133808, 0.0133813, 0.0133817", \
            "0.013604, 0.013603, 0.0136026, 0.0136026, 0.0136028, 0.0136028", \
            "0.0155812, 0.01558, 0.0155783, 0.0155779, 0.0155776, 0.0155775", \
            "0.0182418, 0.0182409, 0.018239, 0.0182385, 0.0182382, 0.018238", \
            "0.0251582, 0.0251582, 0.0251574, 0.025157, 0.0251568, 0.0251565", \
            "0.0385716, 0.0385742, 0.0385795, 0.0385819, 0.0385839, 0.0385853" \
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
            "0.134501, 0.159792, 0.281916, 0.38678, 0.560419, 0.850633", \
            "0.134102, 0.159386, 0.281513, 0.386373, 0.559994, 0.850201", \
            "0.133768, 0.159041, 0.281167, 0.385988, 0.559515, 0.849632", \
            "0.13364, 0.158901, 0.281066, 0.385884, 0.559328, 0.849348", \
            "0.13399, 0.159218, 0.281574, 0.386424, 0.559728, 0.849506", \
            "0.139122, 0.1637, 0.285509, 0.390143, 0.563097, 0.852408" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.179692, 0.152988, 0.0337585, -0.0669767, -0.23367, -0.513003", \
            "0.17919, 0.152539, 0.0334198, -0.0672575, -0.23389, -0.51317", \
            "0.178923, 0.152277, 0.0331404, -0.0675253, -0.234129, -0.513372", \
            "0.17813, 0.151718, 0.032897, -0.0677698, -0.234366, -0.513596", \
            "0.176233, 0.149673, 0.030831, -0.0695762, -0.235717, -0.514241", \
            "0.175982, 0.149264, 0.030007, -0.0706591, -0.237133, -0.516042" \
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
      capacitance : 0.0147647;
      rise_capacitance : 0.014772;
      fall_capacitance : 0.0147575;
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
            "0.396062, 0.41624, 0.507764, 0.58637, 0.717078, 0.936035", \
            "0.423563, 0.443794, 0.535298, 0.613878, 0.744598, 0.96358", \
            "0.493967, 0.514412, 0.606037, 0.684327, 0.814602, 1.03318", \
            "0.555545, 0.576102, 0.668025, 0.746301, 0.876363, 1.09462", \
            "0.671136, 0.691832, 0.784288, 0.862722, 0.992621, 1.21048", \
            "0.82951, 0.850313, 0.943181, 1.02182, 1.15175, 1.36921" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0447706, 0.0705026, 0.197074, 0.305864, 0.485758, 0.787063", \
            "0.0447741, 0.0705052, 0.197075, 0.305862, 0.485752, 0.787064", \
            "0.0447788, 0.0705086, 0.197075, 0.30586, 0.485754, 0.787077", \
            "0.0447602, 0.0705014, 0.197077, 0.305866, 0.485753, 0.787075", \
            "0.0447573, 0.0704507, 0.196875, 0.305544, 0.485513, 0.78692", \
            "0.0449969, 0.070597, 0.196991, 0.305733, 0.485541, 0.786659" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.294984, 0.316112, 0.396025, 0.459897, 0.565196, 0.741997", \
            "0.322991, 0.344117, 0.424055, 0.48795, 0.59327, 0.770078", \
            "0.368109, 0.389228, 0.469156, 0.533082, 0.638454, 0.815311", \
            "0.40152, 0.422613, 0.502477, 0.566462, 0.671905, 0.848831", \
            "0.458665, 0.479777, 0.559746, 0.623709, 0.729116, 0.905959", \
            "0.531804, 0.552925, 0.632971, 0.696989, 0.802466, 0.979406" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0515989, 0.0704575, 0.160206, 0.241292, 0.378822, 0.612591", \
            "0.0515967, 0.0704544, 0.160199, 0.241285, 0.378823, 0.612618", \
            "0.0516007, 0.0704699, 0.160214, 0.241289, 0.378836, 0.612695", \
            "0.0515954, 0.0704145, 0.160113, 0.241223, 0.378847, 0.612728", \
            "0.0517388, 0.0705539, 0.160102, 0.241083, 0.378518, 0.612392", \
            "0.0520129, 0.0707866, 0.160239, 0.24123, 0.37877, 0.612641" \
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
            "-0.00299213, -0.0029907, -0.00298821, -0.00298752, -0.00298701, -0.00298666", \
            "-0.00310445, -0.00310466, -0.00310499, -0.00310502, -0.003105, -0.00310498", \
            "-0.00162798, -0.00162805, -0.00162821, -0.00162829, -0.00162835, -0.00162841", \
            "0.000699493, 0.000699474, 0.000699399, 0.000699357, 0.000699309, 0.000699255", \
            "0.00716311, 0.00716311, 0.00716309, 0.00716309, 0.00716308, 0.00716305", \
            "0.0201524, 0.0201524, 0.0201524, 0.0201524, 0.0201524, 0.0201524" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0192546, 0.0192558, 0.0192575, 0.0192581, 0.0192583, 0.0192584", \
            "0.019387, 0.019387, 0.0193873, 0.0193874, 0.0193875, 0.0193877", \
            "0.0212695, 0.0212695, 0.0212695, 0.0212695, 0.0212695, 0.0212695", \
            "0.023855, 0.023855, 0.023855, 0.023855, 0.023855, 0.023855", \
            "0.0306312, 0.0306312, 0.0306312, 0.0306312, 0.0306312, 0.0306312", \
            "0.043865, 0.0438649, 0.0438646, 0.0438645, 0.0438644, 0.0438645" \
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
            "0.300908, 0.327348, 0.449985, 0.554378, 0.7272, 1.01607", \
            "0.297848, 0.324282, 0.446983, 0.55143, 0.724331, 1.01327", \
            "0.297753, 0.324191, 0.446889, 0.5513, 0.724122, 1.013", \
            "0.299849, 0.326284, 0.448967, 0.553345, 0.726066, 1.01483", \
            "0.306719, 0.333176, 0.456098, 0.560603, 0.733291, 1.02184", \
            "0.321961, 0.348469, 0.471668, 0.576295, 0.748919, 1.03711" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.305082, 0.273274, 0.134504, 0.0207884, -0.162133, -0.45871", \
            "0.304209, 0.272475, 0.13393, 0.0203611, -0.162386, -0.458773", \
            "0.303189, 0.271407, 0.132854, 0.0194417, -0.163003, -0.458967", \
            "0.303023, 0.271355, 0.133061, 0.019802, -0.162429, -0.458129", \
            "0.300936, 0.269697, 0.133218, 0.021034, -0.160225, -0.455475", \
            "0.302283, 0.270929, 0.134539, 0.0226792, -0.1578, -0.451593" \
          );
        }
      }
    }
  }
}

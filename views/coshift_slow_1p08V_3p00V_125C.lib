/* coshift level-shifter library, corner slow_1p08V_3p00V_125C: mos ss, 125 C,
   VDDL 1.08 V, VDDH 3.0 V.  Written by flow/char.py from the Magic-extracted
   netlists (build/pex) with ngspice; do not edit by hand.
   Every edge starts from the settled DC state (operating point) of the level it leaves.
   Thresholds: delays from an input at 50 % of its own supply (related_power_pin) to an
   output at 50 % of its own supply; transitions 20 % to 80 % of the pin's own supply.
   internal_power: energy per output edge drawn from each supply (related_pg_pin) over
   20 ns from the start of the input edge, the settled static current of the
   state before and after the input's 50 % point removed, and 1/2 C V^2 of the load removed
   from the output's supply.  leakage_power: operating-point currents per state.
   max_transition / max_capacitance: from the characterisation (flow/char.py limits()). */
library (coshift_slow_1p08V_3p00V_125C) {
  comment : "coshift level shifters, slow_1p08V_3p00V_125C";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (coshift_slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : coshift_slow_1p08V_3p00V_125C;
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
    cell_leakage_power : 1.70474e+07;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 109.171;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 3.40941e+07;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 404.296;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 134.704;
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
      capacitance : 0.00846584;
      rise_capacitance : 0.00847255;
      fall_capacitance : 0.00845914;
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
            "0.774485, 0.864529, 1.13429, 1.32441, 1.63762, 2.16406", \
            "0.801823, 0.891822, 1.16152, 1.35166, 1.6649, 2.19137", \
            "0.881488, 0.971144, 1.24034, 1.43054, 1.74395, 2.27055", \
            "0.99786, 1.08695, 1.35517, 1.54537, 1.85895, 2.38568", \
            "1.33248, 1.42022, 1.68554, 1.87534, 2.18887, 2.71565", \
            "1.99511, 2.08423, 2.34571, 2.53252, 2.84309, 3.36745" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.140555, 0.214281, 0.488664, 0.734577, 1.16978, 1.91844", \
            "0.140365, 0.214084, 0.488488, 0.734463, 1.16973, 1.91842", \
            "0.139003, 0.212654, 0.487201, 0.733633, 1.16938, 1.91825", \
            "0.13681, 0.21033, 0.485113, 0.732301, 1.1688, 1.91795", \
            "0.132139, 0.205304, 0.480592, 0.729392, 1.16741, 1.91716", \
            "0.145286, 0.215482, 0.483052, 0.729501, 1.16623, 1.91603" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "1.0401, 1.11498, 1.31923, 1.44743, 1.64487, 1.97224", \
            "1.07066, 1.14555, 1.34986, 1.47807, 1.67551, 2.00289", \
            "1.137, 1.21181, 1.41606, 1.54426, 1.74169, 2.06908", \
            "1.18494, 1.25975, 1.46396, 1.59214, 1.78956, 2.11694", \
            "1.26383, 1.33867, 1.54287, 1.67104, 1.86843, 2.19579", \
            "1.35857, 1.43375, 1.63884, 1.76736, 1.96498, 2.2925" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.120016, 0.173486, 0.333344, 0.466233, 0.708891, 1.14342", \
            "0.12008, 0.173548, 0.333397, 0.466268, 0.708907, 1.14343", \
            "0.120161, 0.17364, 0.333484, 0.466331, 0.708935, 1.14343", \
            "0.12022, 0.173695, 0.333539, 0.466374, 0.708954, 1.14344", \
            "0.120505, 0.174008, 0.333822, 0.466568, 0.70904, 1.14346", \
            "0.121505, 0.175235, 0.33532, 0.467883, 0.710005, 1.14399" \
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
            "-0.000520928, -0.000520887, -0.000520852, -0.000520847, -0.000520846, -0.000520848", \
            "-0.00078023, -0.000780232, -0.000780231, -0.000780231, -0.000780232, -0.000780235", \
            "-0.000704911, -0.000704911, -0.000704913, -0.000704914, -0.000704917, -0.000704922", \
            "-0.000447072, -0.000447072, -0.000447073, -0.000447075, -0.000447077, -0.000447083", \
            "0.000350797, 0.000350795, 0.000350794, 0.000350792, 0.00035079, 0.000350785", \
            "0.00205928, 0.00205927, 0.00205927, 0.00205927, 0.00205927, 0.00205926" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00544993, 0.00545005, 0.00545013, 0.00545014, 0.00545014, 0.00545015", \
            "0.00525518, 0.00525519, 0.00525522, 0.00525522, 0.00525523, 0.00525523", \
            "0.00535739, 0.00535739, 0.00535739, 0.00535739, 0.00535739, 0.0053574", \
            "0.00561411, 0.00561411, 0.00561411, 0.00561411, 0.00561411, 0.00561411", \
            "0.00639969, 0.00639969, 0.0063997, 0.0063997, 0.0063997, 0.0063997", \
            "0.00808932, 0.00808932, 0.00808932, 0.00808932, 0.00808932, 0.00808932" \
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
            "0.0966193, 0.108777, 0.185434, 0.254052, 0.368994, 0.562629", \
            "0.095953, 0.10812, 0.184807, 0.253441, 0.368401, 0.562048", \
            "0.0919485, 0.104194, 0.181082, 0.249814, 0.364861, 0.558571", \
            "0.0882776, 0.100651, 0.177827, 0.246677, 0.361829, 0.55562", \
            "0.0829418, 0.0955883, 0.173195, 0.242159, 0.357416, 0.551309", \
            "0.0846945, 0.0967041, 0.172481, 0.240539, 0.354929, 0.548129" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0492863, 0.0269183, -0.0610777, -0.132403, -0.249379, -0.444484", \
            "0.0478454, 0.0254744, -0.0625306, -0.133862, -0.250838, -0.445943", \
            "0.0449766, 0.0225966, -0.0654414, -0.136781, -0.253766, -0.448868", \
            "0.0430198, 0.0206338, -0.0674222, -0.138774, -0.255765, -0.450867", \
            "0.0400918, 0.0176848, -0.0704492, -0.141837, -0.258846, -0.453951", \
            "0.0365583, 0.0141123, -0.0741177, -0.145536, -0.262569, -0.457686" \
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
    cell_leakage_power : 383.092;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 109.171;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 166.896;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 404.296;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 85.8213;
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
      capacitance : 0.00682695;
      rise_capacitance : 0.00689411;
      fall_capacitance : 0.00675978;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDH + VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.0692352;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "1.13933, 1.23983, 1.69106, 2.07333, 2.70676, 3.76719", \
            "1.18014, 1.28069, 1.73206, 2.11435, 2.74778, 3.8082", \
            "1.30424, 1.40483, 1.85656, 2.23888, 2.87217, 3.9324", \
            "1.4502, 1.55084, 2.00298, 2.38536, 3.01844, 4.07832", \
            "1.78724, 1.88807, 2.34094, 2.72351, 3.3562, 4.41521", \
            "2.30765, 2.40869, 2.86255, 3.24555, 3.87805, 4.93603" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.145976, 0.27866, 0.914052, 1.45606, 2.35311, 3.85588", \
            "0.145975, 0.27866, 0.914052, 1.45606, 2.35311, 3.85588", \
            "0.145977, 0.278661, 0.914052, 1.45606, 2.35311, 3.85588", \
            "0.145981, 0.278663, 0.914052, 1.45606, 2.35311, 3.85588", \
            "0.145987, 0.278666, 0.914053, 1.45606, 2.35311, 3.85588", \
            "0.146016, 0.278679, 0.91405, 1.45606, 2.35311, 3.85588" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "1.09611, 1.15915, 1.36946, 1.52993, 1.79082, 2.22606", \
            "1.1306, 1.19363, 1.40394, 1.56442, 1.82532, 2.26058", \
            "1.20972, 1.27281, 1.48319, 1.6437, 1.90462, 2.33991", \
            "1.26739, 1.33046, 1.54084, 1.70134, 1.96229, 2.3976", \
            "1.36092, 1.42397, 1.63429, 1.79479, 2.05575, 2.49109", \
            "1.47471, 1.53783, 1.74816, 1.90866, 2.16961, 2.60497" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.116531, 0.165434, 0.389922, 0.592971, 0.938782, 1.52635", \
            "0.116495, 0.165403, 0.389881, 0.592927, 0.938737, 1.52631", \
            "0.116427, 0.165352, 0.389842, 0.592884, 0.938692, 1.52626", \
            "0.116404, 0.165337, 0.389836, 0.592877, 0.938682, 1.52625", \
            "0.116432, 0.165383, 0.389868, 0.592891, 0.938685, 1.52625", \
            "0.11668, 0.165608, 0.389989, 0.592962, 0.938712, 1.52625" \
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
            "-0.000666746, -0.000663783, -0.000661072, -0.000660578, -0.000660259, -0.000660071", \
            "-0.000937719, -0.000937428, -0.000936359, -0.000936011, -0.000935751, -0.000935583", \
            "-0.000895568, -0.000895792, -0.000895997, -0.000895974, -0.000895923, -0.000895876", \
            "-0.000656955, -0.000657164, -0.000657522, -0.000657609, -0.000657658, -0.000657681", \
            "0.000109392, 0.000109237, 0.000108885, 0.000108738, 0.000108605, 0.0001085", \
            "0.00177847, 0.00177836, 0.00177811, 0.00177795, 0.0017778, 0.00177766" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00881498, 0.00881917, 0.00882234, 0.00882291, 0.00882336, 0.0088237", \
            "0.00859941, 0.00860071, 0.00860235, 0.00860274, 0.00860306, 0.00860335", \
            "0.00867503, 0.00867479, 0.00867487, 0.008675, 0.00867515, 0.00867533", \
            "0.00891233, 0.00891187, 0.00891147, 0.00891147, 0.00891155, 0.00891169", \
            "0.00965959, 0.00965907, 0.00965831, 0.00965817, 0.00965814, 0.00965821", \
            "0.0112958, 0.0112955, 0.0112946, 0.0112944, 0.0112943, 0.0112943" \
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
            "0.0878854, 0.105376, 0.189331, 0.261178, 0.380362, 0.579736", \
            "0.0878053, 0.105297, 0.189255, 0.261103, 0.38029, 0.579658", \
            "0.0876736, 0.105165, 0.189123, 0.260965, 0.380137, 0.579478", \
            "0.0875979, 0.10509, 0.189047, 0.260881, 0.38002, 0.579307", \
            "0.0874995, 0.104992, 0.188953, 0.260779, 0.379855, 0.578971", \
            "0.0874409, 0.104936, 0.188956, 0.260818, 0.379849, 0.578575" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.118306, 0.0993858, 0.0160122, -0.0542379, -0.170366, -0.364891", \
            "0.117764, 0.0989136, 0.015648, -0.0545523, -0.17063, -0.365106", \
            "0.116976, 0.0981672, 0.0149505, -0.0552183, -0.171254, -0.365681", \
            "0.116585, 0.097782, 0.014553, -0.0556185, -0.171652, -0.366072", \
            "0.116148, 0.0973422, 0.0140739, -0.0561135, -0.172156, -0.366583", \
            "0.115089, 0.0963577, 0.0132244, -0.0569162, -0.172917, -0.367351" \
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
    cell_leakage_power : 513.054;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 109.171;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 370.599;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 404.296;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 142.043;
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
      capacitance : 0.0133116;
      rise_capacitance : 0.0133211;
      fall_capacitance : 0.0133021;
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
            "1.03849, 1.08669, 1.30045, 1.48314, 1.78715, 2.29748", \
            "1.08389, 1.13226, 1.34611, 1.52875, 1.83276, 2.34316", \
            "1.20504, 1.2535, 1.46763, 1.65025, 1.95423, 2.46468", \
            "1.34826, 1.39688, 1.61146, 1.79404, 2.09777, 2.60793", \
            "1.67259, 1.72155, 1.93703, 2.11971, 2.42298, 2.93226", \
            "2.19425, 2.24346, 2.45995, 2.64307, 2.94631, 3.45486" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.106204, 0.1677, 0.471588, 0.733139, 1.16549, 1.88916", \
            "0.106201, 0.1677, 0.471588, 0.73314, 1.16549, 1.88917", \
            "0.106202, 0.167702, 0.471588, 0.733138, 1.16549, 1.88917", \
            "0.106198, 0.167704, 0.471588, 0.73314, 1.16549, 1.88917", \
            "0.106202, 0.167706, 0.471588, 0.733135, 1.16549, 1.88917", \
            "0.106177, 0.16769, 0.47159, 0.733139, 1.1655, 1.88917" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.919925, 0.964581, 1.12339, 1.24448, 1.44102, 1.76923", \
            "0.955191, 0.999841, 1.15867, 1.27977, 1.47633, 1.80455", \
            "1.04618, 1.09083, 1.24968, 1.37082, 1.56742, 1.89566", \
            "1.11734, 1.16198, 1.32082, 1.44197, 1.6386, 1.96688", \
            "1.23935, 1.28396, 1.44274, 1.56391, 1.76061, 2.08899", \
            "1.3975, 1.44218, 1.60108, 1.72227, 1.91895, 2.24737" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.112627, 0.149866, 0.319736, 0.47224, 0.732846, 1.17729", \
            "0.112627, 0.149869, 0.319733, 0.472235, 0.732842, 1.17729", \
            "0.112627, 0.149869, 0.319724, 0.472226, 0.732834, 1.1773", \
            "0.112625, 0.149871, 0.31973, 0.472229, 0.732835, 1.17731", \
            "0.112595, 0.14987, 0.319757, 0.472242, 0.73284, 1.17732", \
            "0.112921, 0.150121, 0.319663, 0.471938, 0.732507, 1.17709" \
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
            "-0.00163781, -0.00163634, -0.00163453, -0.00163412, -0.00163382, -0.00163364", \
            "-0.00192813, -0.00192795, -0.00192723, -0.00192693, -0.00192668, -0.00192652", \
            "-0.00193574, -0.00193576, -0.00193583, -0.00193583, -0.00193582, -0.0019358", \
            "-0.0017387, -0.00173869, -0.00173869, -0.00173869, -0.00173869, -0.0017387", \
            "-0.00105841, -0.0010584, -0.00105838, -0.00105837, -0.00105835, -0.00105837", \
            "0.000491732, 0.000491746, 0.000491775, 0.000491793, 0.000491813, 0.000491799" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0121697, 0.0121707, 0.0121717, 0.0121719, 0.0121721, 0.0121722", \
            "0.0119192, 0.0119195, 0.0119201, 0.0119203, 0.0119205, 0.0119206", \
            "0.0119527, 0.0119527, 0.0119528, 0.0119529, 0.011953, 0.0119531", \
            "0.0121682, 0.0121682, 0.0121682, 0.0121682, 0.0121683, 0.0121683", \
            "0.0128788, 0.0128787, 0.0128787, 0.0128787, 0.0128787, 0.0128788", \
            "0.0144558, 0.0144558, 0.0144558, 0.0144558, 0.0144558, 0.0144558" \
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
            "0.193313, 0.211723, 0.296304, 0.368004, 0.486813, 0.685653", \
            "0.193632, 0.212068, 0.296685, 0.368385, 0.487197, 0.686049", \
            "0.192812, 0.21125, 0.29589, 0.367605, 0.486441, 0.685329", \
            "0.192782, 0.211223, 0.295875, 0.36759, 0.486411, 0.685287", \
            "0.194186, 0.212633, 0.297306, 0.369021, 0.487791, 0.68658", \
            "0.197847, 0.216295, 0.301005, 0.372747, 0.491478, 0.69012" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.22038, 0.198692, 0.103694, 0.0252733, -0.101675, -0.308817", \
            "0.219861, 0.198218, 0.10335, 0.0250057, -0.101854, -0.308907", \
            "0.218318, 0.196746, 0.102126, 0.0239603, -0.102665, -0.309461", \
            "0.217475, 0.195925, 0.101402, 0.0233195, -0.103182, -0.309814", \
            "0.216834, 0.19529, 0.100814, 0.0228129, -0.103534, -0.309952", \
            "0.216377, 0.194963, 0.100882, 0.0230337, -0.103138, -0.309338" \
          );
        }
      }
    }
  }
}

/* coshift level-shifter library, corner typ_1p20V_3p30V_25C: mos tt, 25 C,
   VDDL 1.2 V, VDDH 3.3 V.  Written by flow/char.py from the Magic-extracted
   netlists (build/pex) with ngspice; do not edit by hand.
   Every edge starts from the settled DC state (operating point) of the level it leaves.
   Thresholds: delays from an input at 50 % of its own supply (related_power_pin) to an
   output at 50 % of its own supply; transitions 20 % to 80 % of the pin's own supply.
   internal_power: energy per output edge drawn from each supply (related_pg_pin) over
   20 ns from the start of the input edge, the settled static current of the
   state before and after the input's 50 % point removed, and 1/2 C V^2 of the load removed
   from the output's supply.  leakage_power: operating-point currents per state.
   max_transition / max_capacitance: from the characterisation (flow/char.py limits()). */
library (coshift_typ_1p20V_3p30V_25C) {
  comment : "coshift level shifters, typ_1p20V_3p30V_25C";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (coshift_typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : coshift_typ_1p20V_3p30V_25C;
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
    cell_leakage_power : 4.49441e+07;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 34.0454;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 8.9888e+07;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 47.8402;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.93065;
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
      capacitance : 0.00875015;
      rise_capacitance : 0.00875712;
      fall_capacitance : 0.00874317;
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
            "0.386446, 0.435624, 0.588816, 0.706712, 0.902684, 1.23128", \
            "0.411242, 0.460338, 0.613478, 0.731434, 0.927461, 1.25609", \
            "0.501522, 0.550113, 0.702731, 0.820868, 1.01707, 1.34583", \
            "0.629892, 0.677853, 0.82936, 0.947421, 1.14359, 1.47237", \
            "0.951719, 1.00175, 1.15255, 1.2685, 1.46275, 1.79006", \
            "1.42293, 1.48267, 1.65364, 1.76883, 1.95905, 2.28255" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0722962, 0.113938, 0.284401, 0.443589, 0.717622, 1.17998", \
            "0.0719658, 0.113605, 0.284157, 0.443463, 0.717564, 1.17994", \
            "0.0700079, 0.111612, 0.28275, 0.442724, 0.7172, 1.17971", \
            "0.0678809, 0.109408, 0.281225, 0.441878, 0.716718, 1.17939", \
            "0.0783441, 0.118758, 0.284119, 0.441961, 0.715972, 1.17877", \
            "0.109822, 0.154256, 0.315081, 0.459143, 0.719884, 1.17899" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.52559, 0.569164, 0.693623, 0.778671, 0.915653, 1.14492", \
            "0.552674, 0.596194, 0.720645, 0.80569, 0.94267, 1.17194", \
            "0.597654, 0.641155, 0.765541, 0.850557, 0.987519, 1.21679", \
            "0.629584, 0.673107, 0.797481, 0.882477, 1.01942, 1.24869", \
            "0.680304, 0.724011, 0.848823, 0.933938, 1.07099, 1.30027", \
            "0.751874, 0.795712, 0.920689, 1.00577, 1.14273, 1.37205" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0639928, 0.0958655, 0.204052, 0.301601, 0.475825, 0.778461", \
            "0.0640668, 0.0959478, 0.204115, 0.301637, 0.475837, 0.778463", \
            "0.0641724, 0.0960406, 0.20419, 0.301685, 0.475851, 0.778466", \
            "0.064335, 0.0962089, 0.204325, 0.30176, 0.475876, 0.778471", \
            "0.0648843, 0.0968907, 0.205028, 0.302334, 0.476238, 0.778652", \
            "0.0654522, 0.0975013, 0.205398, 0.302472, 0.47629, 0.778822" \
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
            "-0.000895624, -0.000895596, -0.000895558, -0.000895552, -0.000895547, -0.000895547", \
            "-0.00112489, -0.0011249, -0.0011249, -0.0011249, -0.0011249, -0.0011249", \
            "-0.000688391, -0.000688391, -0.000688391, -0.000688392, -0.000688393, -0.000688396", \
            "7.03671e-05, 7.03669e-05, 7.03662e-05, 7.03655e-05, 7.03642e-05, 7.03611e-05", \
            "0.00222757, 0.00222757, 0.00222757, 0.00222757, 0.00222755, 0.00222755", \
            "0.00663308, 0.00663308, 0.00663308, 0.00663308, 0.00663308, 0.00663308" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00681371, 0.00681382, 0.00681391, 0.00681393, 0.00681395, 0.00681395", \
            "0.0067099, 0.0067099, 0.00670991, 0.00670991, 0.00670992, 0.00670992", \
            "0.00722638, 0.00722638, 0.00722638, 0.00722638, 0.00722638, 0.00722638", \
            "0.0080277, 0.0080277, 0.0080277, 0.00802768, 0.0080277, 0.0080277", \
            "0.0102404, 0.0102404, 0.0102404, 0.0102404, 0.0102404, 0.0102404", \
            "0.0146961, 0.0146961, 0.0146961, 0.0146961, 0.0146961, 0.0146961" \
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
            "0.119828, 0.135861, 0.230438, 0.314087, 0.45372, 0.688442", \
            "0.117318, 0.133398, 0.2281, 0.311808, 0.451487, 0.686239", \
            "0.109275, 0.125639, 0.220928, 0.304864, 0.444734, 0.679618", \
            "0.104083, 0.120747, 0.216363, 0.300378, 0.440321, 0.675288", \
            "0.106769, 0.122098, 0.214953, 0.297766, 0.436647, 0.670811", \
            "0.120885, 0.132602, 0.219531, 0.300077, 0.436625, 0.668681" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0555469, 0.0290644, -0.0757898, -0.161652, -0.302859, -0.538671", \
            "0.0521793, 0.025677, -0.0792234, -0.165106, -0.306313, -0.542124", \
            "0.0472304, 0.0207116, -0.0842614, -0.17017, -0.31139, -0.547195", \
            "0.0441098, 0.0175613, -0.0875008, -0.173439, -0.314673, -0.550478", \
            "0.0390655, 0.0124642, -0.0927233, -0.178702, -0.319958, -0.555773", \
            "0.0322035, 0.00553625, -0.0997998, -0.185821, -0.327107, -0.562935" \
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
    cell_leakage_power : 43.1903;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 34.0454;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 3.05037;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 47.8402;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.44462;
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
      capacitance : 0.00710394;
      rise_capacitance : 0.00716664;
      fall_capacitance : 0.00704123;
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
            "0.655876, 0.717881, 0.99874, 1.23751, 1.63312, 2.29482", \
            "0.693411, 0.755479, 1.03648, 1.27525, 1.67083, 2.33249", \
            "0.80817, 0.870421, 1.15195, 1.3906, 1.78582, 2.44711", \
            "0.926074, 0.988468, 1.27043, 1.50906, 1.90396, 2.56479", \
            "1.15474, 1.21729, 1.49988, 1.7387, 2.13331, 2.79343", \
            "1.48403, 1.54682, 1.83031, 2.06938, 2.46373, 3.12302" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.089237, 0.171348, 0.563038, 0.896925, 1.44946, 2.37513", \
            "0.0892436, 0.171346, 0.563039, 0.896925, 1.44946, 2.37512", \
            "0.0892416, 0.171351, 0.563039, 0.896926, 1.44947, 2.37512", \
            "0.089246, 0.171351, 0.56304, 0.896927, 1.44947, 2.37513", \
            "0.0892574, 0.171357, 0.563039, 0.896927, 1.44947, 2.37513", \
            "0.0893991, 0.171439, 0.563043, 0.896937, 1.44947, 2.37513" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.566633, 0.606621, 0.746484, 0.856852, 1.03818, 1.3415", \
            "0.598306, 0.638317, 0.778201, 0.888582, 1.06993, 1.37327", \
            "0.652695, 0.692707, 0.832598, 0.942993, 1.12437, 1.42773", \
            "0.690473, 0.730473, 0.870334, 0.980727, 1.16211, 1.46549", \
            "0.75117, 0.791192, 0.931029, 1.04139, 1.22278, 1.52619", \
            "0.832906, 0.872997, 1.01287, 1.12322, 1.30457, 1.60794" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0706031, 0.103039, 0.25814, 0.399129, 0.637739, 1.04083", \
            "0.0705505, 0.102986, 0.25808, 0.399064, 0.637676, 1.04078", \
            "0.0704966, 0.102946, 0.258047, 0.399031, 0.637641, 1.04074", \
            "0.0705065, 0.102963, 0.258052, 0.39903, 0.637637, 1.04074", \
            "0.0706581, 0.1031, 0.258087, 0.399034, 0.637627, 1.04074", \
            "0.0708769, 0.103323, 0.258256, 0.399136, 0.637647, 1.04067" \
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
            "-0.00106785, -0.0010646, -0.00106104, -0.00106034, -0.00105986, -0.00105957", \
            "-0.00133242, -0.00133257, -0.00133212, -0.00133184, -0.0013316, -0.00133142", \
            "-0.000944803, -0.000945144, -0.000945714, -0.000945834, -0.000945888, -0.000945905", \
            "-0.000220047, -0.000220329, -0.000220972, -0.0002212, -0.000221379, -0.000221508", \
            "0.00188207, 0.00188189, 0.00188135, 0.00188109, 0.00188083, 0.00188059", \
            "0.00622761, 0.00622752, 0.00622717, 0.00622694, 0.00622669, 0.00622641" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0109098, 0.0109147, 0.0109188, 0.0109195, 0.01092, 0.0109204", \
            "0.0107635, 0.0107638, 0.0107647, 0.010765, 0.0107652, 0.0107654", \
            "0.0112328, 0.0112321, 0.0112314, 0.0112314, 0.0112314, 0.0112314", \
            "0.011997, 0.0119963, 0.0119952, 0.011995, 0.0119949, 0.0119948", \
            "0.0141455, 0.0141449, 0.0141438, 0.0141435, 0.0141432, 0.0141431", \
            "0.0185245, 0.0185244, 0.0185241, 0.0185238, 0.0185236, 0.0185236" \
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
            "0.109667, 0.130657, 0.232412, 0.319681, 0.464419, 0.706464", \
            "0.109461, 0.13045, 0.232211, 0.31948, 0.464218, 0.706259", \
            "0.109244, 0.130229, 0.231987, 0.319232, 0.463911, 0.7059", \
            "0.109136, 0.130119, 0.231878, 0.31911, 0.463729, 0.705639", \
            "0.109034, 0.130006, 0.231805, 0.319054, 0.463594, 0.705342", \
            "0.109418, 0.13038, 0.232363, 0.319664, 0.464105, 0.705599" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.143111, 0.120713, 0.0204441, -0.0642907, -0.204509, -0.439477", \
            "0.142519, 0.120171, 0.0200125, -0.0646629, -0.204817, -0.439723", \
            "0.141952, 0.119601, 0.0194095, -0.0652691, -0.205412, -0.440293", \
            "0.14178, 0.119414, 0.019169, -0.0655288, -0.205681, -0.440564", \
            "0.140656, 0.118415, 0.018474, -0.0660931, -0.206199, -0.441081", \
            "0.13932, 0.117018, 0.0169458, -0.0676362, -0.20759, -0.442153" \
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
    cell_leakage_power : 44.5864;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 34.0454;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 5.05563;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 47.8402;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 2.23148;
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
      capacitance : 0.0139506;
      rise_capacitance : 0.01396;
      fall_capacitance : 0.0139412;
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
            "0.624978, 0.654684, 0.787936, 0.902209, 1.09236, 1.41137", \
            "0.661163, 0.690958, 0.824314, 0.938614, 1.12885, 1.44796", \
            "0.768211, 0.798249, 0.931871, 1.04595, 1.23585, 1.55468", \
            "0.878197, 0.908418, 1.04243, 1.15644, 1.34598, 1.66436", \
            "1.105, 1.13542, 1.2701, 1.38427, 1.57362, 1.8914", \
            "1.46362, 1.49421, 1.62963, 1.74416, 1.93353, 2.25086" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0658685, 0.103819, 0.291358, 0.452694, 0.719364, 1.16579", \
            "0.0658756, 0.103823, 0.291358, 0.452695, 0.719362, 1.16579", \
            "0.0658653, 0.103817, 0.291359, 0.452694, 0.719363, 1.16579", \
            "0.0658711, 0.103826, 0.291358, 0.452695, 0.719366, 1.16579", \
            "0.065857, 0.103815, 0.291361, 0.452696, 0.719368, 1.16579", \
            "0.0658621, 0.103755, 0.291138, 0.452346, 0.719049, 1.16558" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.481961, 0.511056, 0.617843, 0.701376, 0.838196, 1.06743", \
            "0.515385, 0.544476, 0.651287, 0.734843, 0.871682, 1.10092", \
            "0.582383, 0.611471, 0.718293, 0.801885, 0.938771, 1.16805", \
            "0.632312, 0.66139, 0.768189, 0.851797, 0.988726, 1.21805", \
            "0.717149, 0.746231, 0.853034, 0.93663, 1.07355, 1.30299", \
            "0.827193, 0.856325, 0.963279, 1.04696, 1.18397, 1.41335" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.071261, 0.0964225, 0.213734, 0.319362, 0.499058, 0.804409", \
            "0.0712497, 0.0964212, 0.213725, 0.319354, 0.499053, 0.804421", \
            "0.0712488, 0.0964106, 0.213725, 0.319352, 0.499054, 0.804475", \
            "0.0712665, 0.0964418, 0.213749, 0.319362, 0.499059, 0.804507", \
            "0.0713783, 0.0964915, 0.213549, 0.319098, 0.498856, 0.804427", \
            "0.0717037, 0.0967745, 0.213747, 0.319228, 0.498796, 0.804138" \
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
            "-0.00223645, -0.00223476, -0.00223233, -0.00223174, -0.00223131, -0.00223104", \
            "-0.00254841, -0.00254854, -0.00254847, -0.00254834, -0.00254821, -0.0025481", \
            "-0.00227439, -0.00227438, -0.00227441, -0.00227444, -0.00227445, -0.00227446", \
            "-0.00165532, -0.00165531, -0.00165533, -0.00165533, -0.00165534, -0.00165535", \
            "0.000252866, 0.000252839, 0.000252841, 0.000252841, 0.000252839, 0.000252821", \
            "0.00437018, 0.00437022, 0.00437024, 0.00437024, 0.00437025, 0.00437024" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0153694, 0.0153707, 0.0153722, 0.0153725, 0.0153728, 0.0153729", \
            "0.0151588, 0.0151589, 0.0151594, 0.0151596, 0.0151598, 0.0151599", \
            "0.0155768, 0.0155768, 0.0155768, 0.0155768, 0.0155768, 0.0155769", \
            "0.0163059, 0.0163059, 0.0163059, 0.0163059, 0.0163059, 0.0163059", \
            "0.0183834, 0.0183833, 0.0183833, 0.0183833, 0.0183833, 0.0183833", \
            "0.0226541, 0.0226541, 0.0226541, 0.0226541, 0.0226541, 0.0226541" \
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
            "0.242907, 0.265141, 0.367683, 0.45475, 0.598993, 0.840282", \
            "0.241794, 0.26405, 0.366656, 0.45375, 0.598036, 0.839368", \
            "0.240909, 0.263169, 0.365795, 0.452889, 0.597168, 0.83851", \
            "0.241842, 0.264109, 0.366755, 0.453836, 0.598062, 0.839335", \
            "0.245476, 0.267745, 0.370405, 0.457489, 0.601633, 0.842737", \
            "0.253476, 0.275763, 0.378622, 0.465831, 0.609982, 0.850902" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.252297, 0.226193, 0.111368, 0.0166375, -0.136395, -0.385512", \
            "0.251436, 0.2254, 0.110787, 0.0161874, -0.136691, -0.385645", \
            "0.249642, 0.223627, 0.109185, 0.0147793, -0.137805, -0.38638", \
            "0.24925, 0.223217, 0.108783, 0.0144562, -0.137977, -0.386353", \
            "0.248935, 0.223065, 0.109017, 0.0148578, -0.137352, -0.385461", \
            "0.247039, 0.221335, 0.108321, 0.014977, -0.136243, -0.383448" \
          );
        }
      }
    }
  }
}

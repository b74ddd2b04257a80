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
      capacitance : 0.00875078;
      rise_capacitance : 0.00875765;
      fall_capacitance : 0.0087439;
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
            "0.386478, 0.435659, 0.588849, 0.706746, 0.902719, 1.23132", \
            "0.411241, 0.460339, 0.613477, 0.731433, 0.927462, 1.2561", \
            "0.501523, 0.550115, 0.702731, 0.820869, 1.01707, 1.34583", \
            "0.629893, 0.677853, 0.829359, 0.947421, 1.14359, 1.47237", \
            "0.951711, 1.00175, 1.15254, 1.26849, 1.46274, 1.79005", \
            "1.42292, 1.48267, 1.65364, 1.76883, 1.95904, 2.28255" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0722869, 0.113935, 0.284403, 0.443594, 0.717631, 1.17998", \
            "0.0719511, 0.113596, 0.284156, 0.443462, 0.717567, 1.17995", \
            "0.0700052, 0.111613, 0.282749, 0.442732, 0.717207, 1.17971", \
            "0.0678584, 0.1094, 0.281231, 0.441885, 0.716722, 1.17939", \
            "0.0783442, 0.118761, 0.284118, 0.441969, 0.715991, 1.17878", \
            "0.109845, 0.154259, 0.315089, 0.459145, 0.719902, 1.17902" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.525622, 0.569193, 0.693655, 0.778706, 0.915681, 1.14495", \
            "0.552687, 0.596207, 0.720661, 0.805708, 0.942682, 1.17196", \
            "0.597654, 0.641159, 0.765548, 0.850566, 0.987523, 1.2168", \
            "0.629586, 0.673108, 0.797488, 0.882486, 1.01943, 1.24869", \
            "0.680361, 0.72407, 0.848885, 0.934001, 1.07104, 1.30033", \
            "0.751926, 0.795762, 0.920743, 1.00583, 1.14278, 1.3721" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0639884, 0.0958517, 0.20406, 0.301612, 0.475837, 0.778469", \
            "0.0640636, 0.0959326, 0.204124, 0.301641, 0.475848, 0.77847", \
            "0.0641494, 0.0960311, 0.2042, 0.301685, 0.475866, 0.778474", \
            "0.0643166, 0.0962077, 0.204328, 0.301762, 0.475891, 0.77848", \
            "0.0648864, 0.0968836, 0.205025, 0.302333, 0.476239, 0.778659", \
            "0.0654767, 0.0974943, 0.205402, 0.30248, 0.476294, 0.778823" \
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
            "-0.000897431, -0.000897403, -0.000897366, -0.00089736, -0.000897355, -0.000897355", \
            "-0.00112484, -0.00112485, -0.00112485, -0.00112485, -0.00112485, -0.00112485", \
            "-0.00068835, -0.000688351, -0.000688351, -0.000688351, -0.000688354, -0.000688356", \
            "7.04403e-05, 7.04401e-05, 7.04392e-05, 7.04386e-05, 7.04371e-05, 7.04341e-05", \
            "0.00222783, 0.00222783, 0.00222783, 0.00222783, 0.00222783, 0.00222782", \
            "0.00663351, 0.00663351, 0.00663351, 0.00663351, 0.00663351, 0.00663351" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00681894, 0.00681905, 0.00681915, 0.00681916, 0.00681917, 0.00681918", \
            "0.00670965, 0.00670965, 0.00670966, 0.00670967, 0.00670967, 0.00670967", \
            "0.00722651, 0.00722651, 0.00722652, 0.00722652, 0.00722651, 0.00722652", \
            "0.00802792, 0.00802792, 0.00802794, 0.00802794, 0.00802794, 0.00802794", \
            "0.010241, 0.010241, 0.010241, 0.010241, 0.010241, 0.010241", \
            "0.0146965, 0.0146967, 0.0146967, 0.0146967, 0.0146967, 0.0146967" \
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
            "0.119835, 0.135869, 0.230448, 0.314093, 0.453729, 0.688452", \
            "0.117316, 0.133397, 0.228097, 0.311805, 0.451487, 0.686239", \
            "0.109276, 0.12564, 0.220928, 0.304864, 0.444734, 0.679618", \
            "0.104083, 0.120746, 0.216363, 0.300375, 0.440321, 0.675288", \
            "0.106766, 0.122094, 0.214949, 0.297763, 0.436643, 0.670805", \
            "0.120882, 0.132596, 0.219528, 0.300074, 0.436621, 0.668674" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0555436, 0.0290644, -0.0757931, -0.161656, -0.302859, -0.538674", \
            "0.0521793, 0.025677, -0.0792234, -0.165106, -0.306313, -0.542124", \
            "0.0472304, 0.0207116, -0.0842614, -0.17017, -0.311387, -0.547195", \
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
    cell_leakage_power : 43.1902;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 34.0454;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 3.0497;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 47.8402;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.44512;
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
      capacitance : 0.00710437;
      rise_capacitance : 0.00716702;
      fall_capacitance : 0.00704171;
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
            "0.655912, 0.71792, 0.998782, 1.23756, 1.63317, 2.29486", \
            "0.693412, 0.755483, 1.03649, 1.27526, 1.67084, 2.3325", \
            "0.808163, 0.870417, 1.15195, 1.3906, 1.78582, 2.44711", \
            "0.926065, 0.988464, 1.27043, 1.50907, 1.90396, 2.56479", \
            "1.15472, 1.21728, 1.49988, 1.7387, 2.13331, 2.79343", \
            "1.48402, 1.54682, 1.83032, 2.06939, 2.46374, 3.12304" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.089226, 0.171346, 0.563044, 0.89693, 1.44947, 2.37522", \
            "0.089227, 0.171346, 0.56304, 0.89693, 1.44947, 2.37521", \
            "0.0892294, 0.171348, 0.563045, 0.896935, 1.44947, 2.37515", \
            "0.0892344, 0.17135, 0.563042, 0.896933, 1.44948, 2.37521", \
            "0.0892464, 0.171358, 0.563047, 0.896956, 1.44952, 2.37522", \
            "0.0893848, 0.171441, 0.563058, 0.89694, 1.44952, 2.37523" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.566646, 0.606626, 0.746492, 0.856861, 1.03821, 1.34151", \
            "0.598296, 0.638297, 0.778182, 0.888566, 1.06994, 1.37326", \
            "0.652687, 0.692689, 0.832582, 0.942979, 1.12437, 1.42773", \
            "0.690464, 0.730454, 0.870316, 0.980712, 1.16212, 1.46548", \
            "0.751168, 0.791179, 0.931018, 1.04138, 1.2228, 1.52619", \
            "0.832901, 0.87298, 1.01286, 1.12321, 1.30458, 1.60793" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0705905, 0.103025, 0.258137, 0.39913, 0.637741, 1.04085", \
            "0.0705283, 0.102974, 0.258076, 0.39907, 0.637681, 1.04079", \
            "0.0704717, 0.102932, 0.258046, 0.399035, 0.637646, 1.04076", \
            "0.070483, 0.102949, 0.258052, 0.399033, 0.637637, 1.04076", \
            "0.070643, 0.10309, 0.258085, 0.399032, 0.637629, 1.04074", \
            "0.0708572, 0.103308, 0.258258, 0.399137, 0.637648, 1.04068" \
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
            "-0.00107003, -0.00106679, -0.00106325, -0.00106255, -0.00106208, -0.00106179", \
            "-0.00133252, -0.00133269, -0.00133224, -0.00133196, -0.00133172, -0.00133155", \
            "-0.000944773, -0.000945115, -0.000945685, -0.000945805, -0.000945859, -0.000945877", \
            "-0.000220102, -0.000220383, -0.000221025, -0.000221253, -0.000221433, -0.000221562", \
            "0.00188211, 0.00188194, 0.0018814, 0.00188114, 0.00188087, 0.00188063", \
            "0.00622802, 0.00622792, 0.00622756, 0.00622735, 0.0062271, 0.00622682" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0109149, 0.0109198, 0.0109238, 0.0109246, 0.0109251, 0.0109255", \
            "0.0107632, 0.0107634, 0.0107643, 0.0107646, 0.0107649, 0.0107651", \
            "0.0112329, 0.0112322, 0.0112315, 0.0112315, 0.0112315, 0.0112316", \
            "0.011997, 0.0119962, 0.0119951, 0.0119949, 0.0119948, 0.0119948", \
            "0.0141455, 0.0141449, 0.0141437, 0.0141435, 0.0141432, 0.0141431", \
            "0.0185248, 0.0185247, 0.0185243, 0.0185241, 0.0185239, 0.0185238" \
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
            "0.109671, 0.130661, 0.232416, 0.319684, 0.464425, 0.706467", \
            "0.109461, 0.13045, 0.232211, 0.31948, 0.464221, 0.706259", \
            "0.109243, 0.130229, 0.231987, 0.319232, 0.463914, 0.7059", \
            "0.109136, 0.130118, 0.231878, 0.31911, 0.463729, 0.705639", \
            "0.109033, 0.130005, 0.231805, 0.319054, 0.463594, 0.705342", \
            "0.109418, 0.13038, 0.232363, 0.319664, 0.464105, 0.705603" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.143108, 0.12071, 0.0204421, -0.0642923, -0.20451, -0.439479", \
            "0.142518, 0.120169, 0.0200115, -0.0646636, -0.204816, -0.439723", \
            "0.141951, 0.119599, 0.0194086, -0.0652698, -0.205411, -0.440294", \
            "0.141778, 0.119411, 0.019167, -0.0655305, -0.205681, -0.440566", \
            "0.140654, 0.118412, 0.0184727, -0.0660944, -0.206199, -0.441083", \
            "0.139318, 0.117015, 0.0169441, -0.0676372, -0.207584, -0.442157" \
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
    cell_leakage_power : 44.5861;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 34.0454;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 5.0554;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 47.8402;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 2.23128;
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
      capacitance : 0.0139511;
      rise_capacitance : 0.0139601;
      fall_capacitance : 0.0139422;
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
            "0.625013, 0.654721, 0.787975, 0.902249, 1.0924, 1.41141", \
            "0.661162, 0.690958, 0.824317, 0.938617, 1.12885, 1.44797", \
            "0.768205, 0.798244, 0.931869, 1.04595, 1.23585, 1.55469", \
            "0.878189, 0.908412, 1.04243, 1.15643, 1.34598, 1.66436", \
            "1.105, 1.13541, 1.27009, 1.38427, 1.57362, 1.8914", \
            "1.46362, 1.4942, 1.62963, 1.74416, 1.93353, 2.25087" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0658469, 0.103809, 0.291359, 0.452699, 0.719376, 1.16582", \
            "0.065849, 0.10381, 0.291361, 0.452699, 0.71937, 1.16582", \
            "0.0658511, 0.103811, 0.291362, 0.452706, 0.719372, 1.16583", \
            "0.0658529, 0.103813, 0.291361, 0.452697, 0.71937, 1.16581", \
            "0.0658333, 0.103801, 0.291369, 0.452702, 0.719377, 1.16583", \
            "0.0658353, 0.103751, 0.291139, 0.45235, 0.719092, 1.16563" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.481983, 0.511077, 0.617863, 0.701396, 0.838217, 1.06745", \
            "0.515381, 0.544472, 0.651281, 0.734837, 0.871676, 1.10092", \
            "0.58238, 0.611465, 0.718287, 0.801878, 0.938765, 1.16804", \
            "0.632307, 0.661384, 0.768181, 0.851789, 0.988719, 1.21804", \
            "0.717146, 0.746226, 0.853029, 0.936625, 1.07354, 1.30298", \
            "0.827181, 0.856313, 0.963265, 1.04695, 1.18396, 1.41334" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0712374, 0.0964041, 0.213728, 0.319361, 0.499058, 0.804417", \
            "0.0712322, 0.0964013, 0.213721, 0.319354, 0.499054, 0.804434", \
            "0.0712277, 0.0963989, 0.213721, 0.319349, 0.499054, 0.804487", \
            "0.0712423, 0.0964249, 0.213742, 0.319362, 0.499061, 0.804512", \
            "0.0713616, 0.0964801, 0.213547, 0.319095, 0.498855, 0.804437", \
            "0.0716793, 0.0967574, 0.213749, 0.319231, 0.498795, 0.804137" \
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
            "-0.00223845, -0.00223683, -0.0022345, -0.00223393, -0.00223352, -0.00223324", \
            "-0.00254854, -0.00254866, -0.00254859, -0.00254846, -0.00254833, -0.00254822", \
            "-0.00227432, -0.00227433, -0.00227438, -0.00227439, -0.0022744, -0.00227443", \
            "-0.0016552, -0.00165521, -0.00165522, -0.00165523, -0.00165523, -0.00165526", \
            "0.000253071, 0.000253074, 0.000253073, 0.000253074, 0.000253073, 0.000253055", \
            "0.00437064, 0.00437065, 0.00437066, 0.00437067, 0.00437067, 0.00437066" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0153747, 0.0153759, 0.0153774, 0.0153777, 0.0153779, 0.0153782", \
            "0.0151587, 0.0151588, 0.0151593, 0.0151595, 0.0151596, 0.0151598", \
            "0.0155765, 0.0155765, 0.0155766, 0.0155766, 0.0155766, 0.0155768", \
            "0.0163059, 0.0163059, 0.0163059, 0.0163059, 0.0163059, 0.0163059", \
            "0.0183838, 0.0183838, 0.0183838, 0.0183838, 0.0183838, 0.0183838", \
            "0.0226549, 0.0226549, 0.0226549, 0.0226549, 0.0226549, 0.0226549" \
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
            "0.242919, 0.265152, 0.367696, 0.45476, 0.599006, 0.840295", \
            "0.241796, 0.264051, 0.36666, 0.45375, 0.598039, 0.839371", \
            "0.240907, 0.263168, 0.365795, 0.452889, 0.597171, 0.838513", \
            "0.24184, 0.264108, 0.366755, 0.453836, 0.598066, 0.839338", \
            "0.245475, 0.267744, 0.370405, 0.457489, 0.601633, 0.842741", \
            "0.253475, 0.275763, 0.378622, 0.465835, 0.609988, 0.850905" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.252298, 0.226193, 0.111368, 0.0166362, -0.136396, -0.385517", \
            "0.251434, 0.225398, 0.110785, 0.0161847, -0.136695, -0.385656", \
            "0.249641, 0.223624, 0.109183, 0.0147763, -0.137808, -0.386391", \
            "0.249248, 0.223214, 0.108781, 0.0144526, -0.137981, -0.38636", \
            "0.248934, 0.223062, 0.109016, 0.0148549, -0.137357, -0.385465", \
            "0.247036, 0.221331, 0.108316, 0.0149707, -0.136251, -0.383455" \
          );
        }
      }
    }
  }
}

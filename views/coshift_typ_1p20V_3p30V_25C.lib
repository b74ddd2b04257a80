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
      fall_capacitance : 0.00874391;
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
            "0.501522, 0.550115, 0.702731, 0.82087, 1.01707, 1.34583", \
            "0.629894, 0.677852, 0.829359, 0.94742, 1.14359, 1.47237", \
            "0.951711, 1.00175, 1.15254, 1.26849, 1.46274, 1.79005", \
            "1.42292, 1.48267, 1.65364, 1.76883, 1.95904, 2.28255" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0722824, 0.11394, 0.284403, 0.443594, 0.717631, 1.17998", \
            "0.0719512, 0.113596, 0.284156, 0.443462, 0.717567, 1.17995", \
            "0.0699969, 0.111612, 0.282754, 0.442728, 0.717204, 1.17972", \
            "0.0678629, 0.109401, 0.281231, 0.441884, 0.716722, 1.17939", \
            "0.0783442, 0.118761, 0.284118, 0.441968, 0.715991, 1.17878", \
            "0.109826, 0.154263, 0.315088, 0.459166, 0.719907, 1.17902" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.525626, 0.569193, 0.693652, 0.778704, 0.915681, 1.14495", \
            "0.552691, 0.596207, 0.720657, 0.805706, 0.942682, 1.17196", \
            "0.59766, 0.641159, 0.765544, 0.850564, 0.987523, 1.2168", \
            "0.629591, 0.673109, 0.797485, 0.882485, 1.01943, 1.24869", \
            "0.680364, 0.72407, 0.848882, 0.934, 1.07104, 1.30033", \
            "0.751927, 0.795762, 0.920739, 1.00583, 1.14278, 1.3721" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0639884, 0.0958519, 0.20406, 0.301612, 0.475837, 0.778469", \
            "0.0640637, 0.0959326, 0.204124, 0.301641, 0.475848, 0.77847", \
            "0.0641536, 0.0960288, 0.204192, 0.301695, 0.47586, 0.77847", \
            "0.0643137, 0.0962043, 0.204328, 0.301763, 0.475891, 0.77848", \
            "0.0648864, 0.0968837, 0.205025, 0.302333, 0.476239, 0.778658", \
            "0.0654672, 0.0974977, 0.205405, 0.302479, 0.476295, 0.778825" \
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
            "-0.00068835, -0.000688351, -0.000688351, -0.000688353, -0.000688354, -0.000688356", \
            "7.04407e-05, 7.04405e-05, 7.04395e-05, 7.04389e-05, 7.04375e-05, 7.04345e-05", \
            "0.00222783, 0.00222783, 0.00222783, 0.00222783, 0.00222783, 0.00222782", \
            "0.00663351, 0.00663351, 0.00663351, 0.00663351, 0.00663351, 0.00663351" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00681894, 0.00681905, 0.00681913, 0.00681916, 0.00681917, 0.00681918", \
            "0.00670965, 0.00670965, 0.00670966, 0.00670966, 0.00670967, 0.00670968", \
            "0.00722652, 0.00722651, 0.00722651, 0.00722651, 0.00722651, 0.00722652", \
            "0.00802794, 0.00802794, 0.00802794, 0.00802794, 0.00802794, 0.00802794", \
            "0.010241, 0.010241, 0.010241, 0.010241, 0.010241, 0.010241", \
            "0.0146967, 0.0146967, 0.0146967, 0.0146967, 0.0146967, 0.0146967" \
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
            "0.104082, 0.120746, 0.216363, 0.300375, 0.440321, 0.675288", \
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
            "0.655912, 0.717919, 0.998781, 1.23756, 1.63317, 2.29486", \
            "0.693412, 0.755482, 1.03649, 1.27526, 1.67084, 2.3325", \
            "0.808163, 0.870416, 1.15195, 1.3906, 1.78582, 2.44711", \
            "0.926065, 0.988462, 1.27042, 1.50907, 1.90396, 2.56479", \
            "1.15472, 1.21728, 1.49988, 1.7387, 2.13331, 2.79342", \
            "1.48402, 1.54682, 1.83032, 2.06939, 2.46374, 3.12303" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0892265, 0.171345, 0.563044, 0.896931, 1.44947, 2.37522", \
            "0.0892265, 0.171346, 0.563043, 0.896933, 1.44947, 2.37521", \
            "0.0892294, 0.171348, 0.563045, 0.896935, 1.44947, 2.37518", \
            "0.0892336, 0.171357, 0.563045, 0.89695, 1.44947, 2.37517", \
            "0.0892463, 0.171357, 0.563047, 0.896956, 1.44951, 2.37514", \
            "0.089384, 0.17144, 0.563058, 0.896947, 1.44953, 2.37522" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.566638, 0.606625, 0.746491, 0.856856, 1.03819, 1.34151", \
            "0.598289, 0.638296, 0.778182, 0.88856, 1.06992, 1.37326", \
            "0.652679, 0.692688, 0.832581, 0.942973, 1.12435, 1.42773", \
            "0.690455, 0.730453, 0.870316, 0.980706, 1.1621, 1.46549", \
            "0.75116, 0.791179, 0.931018, 1.04138, 1.22278, 1.52619", \
            "0.832893, 0.87298, 1.01286, 1.1232, 1.30456, 1.60793" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0705907, 0.103026, 0.258139, 0.399136, 0.637741, 1.04085", \
            "0.0705283, 0.102974, 0.258079, 0.399069, 0.637681, 1.0408", \
            "0.0704708, 0.102932, 0.258046, 0.399035, 0.637646, 1.04076", \
            "0.0704836, 0.102948, 0.258051, 0.399031, 0.63764, 1.04074", \
            "0.070643, 0.10309, 0.258085, 0.399032, 0.637629, 1.04074", \
            "0.0708588, 0.103308, 0.258259, 0.399137, 0.637648, 1.04068" \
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
            "-0.00107004, -0.00106679, -0.00106326, -0.00106255, -0.00106208, -0.00106179", \
            "-0.00133252, -0.00133269, -0.00133224, -0.00133196, -0.00133172, -0.00133155", \
            "-0.000944776, -0.000945115, -0.000945685, -0.000945805, -0.000945859, -0.000945877", \
            "-0.000220101, -0.000220382, -0.000221024, -0.000221252, -0.000221433, -0.000221562", \
            "0.00188211, 0.00188194, 0.0018814, 0.00188114, 0.00188087, 0.00188063", \
            "0.00622802, 0.00622792, 0.00622756, 0.00622735, 0.0062271, 0.00622682" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0109149, 0.0109198, 0.0109238, 0.0109245, 0.010925, 0.0109255", \
            "0.0107631, 0.0107634, 0.0107643, 0.0107646, 0.0107648, 0.0107651", \
            "0.0112329, 0.0112322, 0.0112315, 0.0112315, 0.0112315, 0.0112316", \
            "0.0119969, 0.0119962, 0.0119951, 0.0119949, 0.0119948, 0.0119948", \
            "0.0141455, 0.0141449, 0.0141437, 0.0141435, 0.0141432, 0.0141431", \
            "0.0185247, 0.0185247, 0.0185243, 0.0185241, 0.0185239, 0.0185238" \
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
            "0.143107, 0.12071, 0.0204421, -0.0642923, -0.20451, -0.439479", \
            "0.142517, 0.120169, 0.0200115, -0.0646639, -0.204817, -0.439724", \
            "0.14195, 0.119599, 0.0194082, -0.0652701, -0.205412, -0.440294", \
            "0.141777, 0.119411, 0.0191667, -0.0655308, -0.205682, -0.440566", \
            "0.140653, 0.118412, 0.0184727, -0.0660944, -0.2062, -0.441083", \
            "0.139317, 0.117015, 0.0169438, -0.0676375, -0.207585, -0.442157" \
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
            "0.768205, 0.798244, 0.931869, 1.04595, 1.23584, 1.55469", \
            "0.878189, 0.908412, 1.04243, 1.15643, 1.34598, 1.66436", \
            "1.105, 1.13541, 1.27009, 1.38427, 1.57362, 1.8914", \
            "1.46362, 1.4942, 1.62963, 1.74416, 1.93353, 2.25087" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0658463, 0.103809, 0.29136, 0.452699, 0.719371, 1.16583", \
            "0.0658494, 0.10381, 0.291359, 0.452694, 0.719369, 1.16582", \
            "0.0658508, 0.103812, 0.291364, 0.452705, 0.719372, 1.16583", \
            "0.0658542, 0.103813, 0.291361, 0.452697, 0.719369, 1.16581", \
            "0.0658332, 0.103801, 0.291364, 0.452705, 0.719379, 1.16582", \
            "0.0658352, 0.103751, 0.291137, 0.45235, 0.719093, 1.16563" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.481982, 0.511075, 0.617861, 0.701394, 0.838214, 1.06745", \
            "0.515381, 0.544473, 0.651283, 0.734838, 0.871678, 1.10092", \
            "0.582381, 0.611466, 0.718288, 0.80188, 0.938767, 1.16804", \
            "0.632308, 0.661384, 0.768181, 0.851789, 0.988719, 1.21804", \
            "0.717146, 0.746226, 0.853029, 0.936625, 1.07354, 1.30298", \
            "0.827181, 0.856312, 0.963265, 1.04695, 1.18396, 1.41334" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0712368, 0.0964035, 0.213728, 0.319361, 0.499057, 0.804418", \
            "0.0712323, 0.0964018, 0.21372, 0.319353, 0.499055, 0.804434", \
            "0.0712278, 0.096399, 0.21372, 0.319349, 0.499056, 0.804487", \
            "0.0712407, 0.0964247, 0.213742, 0.319362, 0.499061, 0.804517", \
            "0.0713606, 0.0964805, 0.213547, 0.319095, 0.498856, 0.804437", \
            "0.0716773, 0.0967574, 0.213746, 0.319229, 0.498795, 0.804138" \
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
            "-0.00223843, -0.0022368, -0.00223447, -0.0022339, -0.00223348, -0.00223322", \
            "-0.00254854, -0.00254866, -0.00254859, -0.00254846, -0.00254833, -0.00254822", \
            "-0.00227432, -0.00227433, -0.00227438, -0.00227439, -0.0022744, -0.00227443", \
            "-0.00165519, -0.0016552, -0.00165522, -0.00165523, -0.00165523, -0.00165526", \
            "0.000253074, 0.000253076, 0.000253075, 0.000253076, 0.000253075, 0.000253057", \
            "0.00437064, 0.00437065, 0.00437066, 0.00437067, 0.00437067, 0.00437066" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0153742, 0.0153754, 0.015377, 0.0153773, 0.0153776, 0.0153777", \
            "0.0151589, 0.0151592, 0.0151596, 0.0151598, 0.01516, 0.01516", \
            "0.0155769, 0.0155768, 0.0155769, 0.0155769, 0.0155769, 0.015577", \
            "0.0163058, 0.0163059, 0.0163059, 0.0163059, 0.0163059, 0.0163059", \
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
            "0.242919, 0.265153, 0.367696, 0.45476, 0.599009, 0.840295", \
            "0.241796, 0.264051, 0.36666, 0.45375, 0.598039, 0.839371", \
            "0.240908, 0.263168, 0.365795, 0.452889, 0.597171, 0.838513", \
            "0.241841, 0.264108, 0.366755, 0.453836, 0.598062, 0.839338", \
            "0.245475, 0.267744, 0.370405, 0.457489, 0.601633, 0.842741", \
            "0.253475, 0.275763, 0.378622, 0.465835, 0.609988, 0.850905" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.252297, 0.226193, 0.111368, 0.0166362, -0.136396, -0.385518", \
            "0.251434, 0.225399, 0.110786, 0.0161861, -0.136693, -0.385655", \
            "0.249641, 0.223625, 0.109184, 0.0147773, -0.137807, -0.386391", \
            "0.249248, 0.223215, 0.108781, 0.0144536, -0.137981, -0.38636", \
            "0.248933, 0.223063, 0.109016, 0.0148555, -0.137357, -0.385466", \
            "0.247036, 0.221331, 0.108316, 0.0149713, -0.13625, -0.383455" \
          );
        }
      }
    }
  }
}

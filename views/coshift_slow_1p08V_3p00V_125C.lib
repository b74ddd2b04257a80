/* coshift level-shifter library, corner slow_1p08V_3p00V_125C: mos ss, 125 C,
   VDD (VDDL) 1.08 V, VDDH 3.0 V.  Written by flow/char.py from the Magic-extracted
   netlists (build/pex) with ngspice; do not edit by hand.
   Every edge starts from the settled DC state (operating point) of the level it leaves.
   Thresholds: delays from an input at 50 % of its own supply (A: VDD) to an output at
   50 % of its own supply (X: VDDH); transitions 20 % to 80 % of the pin's own supply.
   internal_power: energy per output edge drawn from each supply (related_pg_pin) over
   20 ns from the start of the input edge, the settled static current of the
   state before and after the input's 50 % point removed, and 1/2 C V^2 of the load removed
   from the output's supply.  leakage_power: operating-point currents per state. */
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
    cell_footprint : "lsup";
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
      value : 3.40942e+07;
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
      capacitance : 0.00846643;
      rise_capacitance : 0.00847282;
      fall_capacitance : 0.00846004;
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
            "0.774601, 0.864642, 1.1344, 1.32453, 1.63773, 2.16417", \
            "0.801935, 0.891932, 1.16163, 1.35177, 1.66501, 2.19147", \
            "0.88152, 0.971175, 1.24037, 1.43057, 1.74398, 2.27058", \
            "0.997995, 1.08708, 1.3553, 1.54551, 1.85908, 2.38582", \
            "1.33239, 1.42012, 1.68545, 1.87524, 2.18877, 2.71554", \
            "1.9951, 2.08422, 2.3457, 2.53251, 2.84308, 3.36743" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.140544, 0.214273, 0.488661, 0.734575, 1.16978, 1.91844", \
            "0.140358, 0.21408, 0.488485, 0.73446, 1.16973, 1.91842", \
            "0.138993, 0.212649, 0.487198, 0.733632, 1.16938, 1.91825", \
            "0.136801, 0.210333, 0.485116, 0.732302, 1.1688, 1.91795", \
            "0.132123, 0.205297, 0.480588, 0.729389, 1.16741, 1.91716", \
            "0.145275, 0.215478, 0.483051, 0.729501, 1.16623, 1.91603" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "1.04012, 1.115, 1.31925, 1.44745, 1.64488, 1.97225", \
            "1.07069, 1.14557, 1.34988, 1.4781, 1.67554, 2.00292", \
            "1.13697, 1.21178, 1.41603, 1.54423, 1.74167, 2.06905", \
            "1.18481, 1.25962, 1.46383, 1.59201, 1.78944, 2.11681", \
            "1.26377, 1.33859, 1.54279, 1.67095, 1.86834, 2.1957", \
            "1.35864, 1.43379, 1.63887, 1.76737, 1.96497, 2.29249" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.120015, 0.173481, 0.333341, 0.46623, 0.708889, 1.14342", \
            "0.120068, 0.17354, 0.333393, 0.466265, 0.708905, 1.14342", \
            "0.120158, 0.173634, 0.333481, 0.466328, 0.708933, 1.14343", \
            "0.120211, 0.173691, 0.333537, 0.46637, 0.708952, 1.14344", \
            "0.12049, 0.174001, 0.333819, 0.466565, 0.709039, 1.14346", \
            "0.121479, 0.175246, 0.335306, 0.467875, 0.709996, 1.14398" \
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
            "-0.000522068, -0.000522029, -0.000521995, -0.00052199, -0.000521989, -0.000521991", \
            "-0.000780283, -0.000780286, -0.000780285, -0.000780285, -0.000780286, -0.000780289", \
            "-0.000704871, -0.000704872, -0.000704873, -0.000704875, -0.000704877, -0.000704882", \
            "-0.000447173, -0.000447173, -0.000447175, -0.000447177, -0.000447179, -0.000447184", \
            "0.000350922, 0.000350922, 0.00035092, 0.000350919, 0.000350916, 0.00035091", \
            "0.00205931, 0.00205931, 0.00205931, 0.00205929, 0.00205929, 0.00205929" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00545229, 0.0054524, 0.00545247, 0.00545248, 0.00545248, 0.00545249", \
            "0.00525523, 0.00525524, 0.00525528, 0.00525528, 0.00525529, 0.00525529", \
            "0.0053574, 0.0053574, 0.0053574, 0.0053574, 0.0053574, 0.00535741", \
            "0.0056144, 0.0056144, 0.0056144, 0.0056144, 0.0056144, 0.0056144", \
            "0.00639932, 0.00639932, 0.00639932, 0.00639932, 0.00639932, 0.00639932", \
            "0.00808969, 0.00808969, 0.00808969, 0.00808969, 0.00808969, 0.00808969" \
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
            "0.0966286, 0.108786, 0.185443, 0.254061, 0.369003, 0.562638", \
            "0.0959611, 0.108129, 0.184815, 0.25345, 0.36841, 0.562054", \
            "0.0919521, 0.104198, 0.181085, 0.249817, 0.364864, 0.558574", \
            "0.0882944, 0.100667, 0.177842, 0.246692, 0.361844, 0.555635", \
            "0.0829358, 0.0955823, 0.173189, 0.242153, 0.357407, 0.551303", \
            "0.0846951, 0.0967044, 0.172481, 0.240539, 0.354929, 0.548129" \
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
            "0.0365643, 0.0141183, -0.0741207, -0.145536, -0.262569, -0.457689" \
          );
        }
      }
    }
  }
}

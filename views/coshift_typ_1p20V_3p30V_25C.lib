/* coshift level-shifter library, corner typ_1p20V_3p30V_25C: mos tt, 25 C,
   VDD (VDDL) 1.2 V, VDDH 3.3 V.  Written by flow/char.py from the Magic-extracted
   netlists (build/pex) with ngspice; do not edit by hand.
   Every edge starts from the settled DC state (operating point) of the level it leaves.
   Thresholds: delays from an input at 50 % of its own supply (A: VDD) to an output at
   50 % of its own supply (X: VDDH); transitions 20 % to 80 % of the pin's own supply.
   internal_power: energy per output edge drawn from each supply (related_pg_pin) over
   20 ns from the start of the input edge, the settled static current of the
   state before and after the input's 50 % point removed, and 1/2 C V^2 of the load removed
   from the output's supply.  leakage_power: operating-point currents per state. */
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
    cell_footprint : "lsup";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 4.4944e+07;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 34.0455;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 8.9888e+07;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 47.8401;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.93024;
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
      rise_capacitance : 0.00875749;
      fall_capacitance : 0.00874407;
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
            "0.38649, 0.435668, 0.588857, 0.706753, 0.902725, 1.23132", \
            "0.411252, 0.460346, 0.613483, 0.731438, 0.927466, 1.2561", \
            "0.501544, 0.550137, 0.702753, 0.820889, 1.01709, 1.34585", \
            "0.629963, 0.677923, 0.82943, 0.947491, 1.14366, 1.47244", \
            "0.951739, 1.00177, 1.15256, 1.26852, 1.46277, 1.79007", \
            "1.42296, 1.4827, 1.65367, 1.76885, 1.95907, 2.28258" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0722699, 0.113925, 0.284398, 0.443587, 0.717622, 1.17998", \
            "0.0719389, 0.11359, 0.284156, 0.443461, 0.717564, 1.17994", \
            "0.0699827, 0.111602, 0.282746, 0.442723, 0.717199, 1.17971", \
            "0.0678578, 0.109402, 0.281225, 0.441878, 0.716719, 1.17939", \
            "0.0783198, 0.11875, 0.284113, 0.441958, 0.715971, 1.17877", \
            "0.1098, 0.15425, 0.315075, 0.459127, 0.71988, 1.17899" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.525612, 0.569183, 0.693639, 0.778687, 0.915669, 1.14494", \
            "0.552682, 0.596201, 0.720648, 0.805693, 0.942673, 1.17195", \
            "0.597627, 0.641129, 0.765512, 0.850529, 0.987491, 1.21676", \
            "0.629545, 0.67306, 0.797431, 0.882426, 1.01937, 1.24863", \
            "0.680257, 0.723963, 0.848771, 0.933885, 1.07093, 1.30021", \
            "0.75183, 0.795661, 0.920633, 1.00572, 1.14268, 1.37199" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0639808, 0.095849, 0.204044, 0.301599, 0.475823, 0.77846", \
            "0.064058, 0.0959305, 0.204107, 0.301635, 0.475835, 0.778462", \
            "0.0641444, 0.0960235, 0.204184, 0.30168, 0.47585, 0.778465", \
            "0.0643081, 0.0962019, 0.204317, 0.301755, 0.475876, 0.77847", \
            "0.0648686, 0.0968748, 0.205023, 0.302331, 0.476237, 0.778652", \
            "0.0654371, 0.0974849, 0.205394, 0.302461, 0.476285, 0.778821" \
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
            "-0.000898194, -0.000898165, -0.000898128, -0.000898121, -0.000898116, -0.000898116", \
            "-0.00112484, -0.00112484, -0.00112484, -0.00112484, -0.00112484, -0.00112485", \
            "-0.000688477, -0.000688477, -0.000688477, -0.000688479, -0.00068848, -0.000688483", \
            "7.03127e-05, 7.03125e-05, 7.03117e-05, 7.0311e-05, 7.03096e-05, 7.03066e-05", \
            "0.00222772, 0.00222772, 0.00222771, 0.00222771, 0.00222771, 0.00222771", \
            "0.00663314, 0.00663314, 0.00663314, 0.00663314, 0.00663314, 0.00663313" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00681831, 0.00681841, 0.0068185, 0.00681852, 0.00681853, 0.00681853", \
            "0.00670955, 0.00670955, 0.00670956, 0.00670956, 0.00670957, 0.00670957", \
            "0.00722609, 0.00722609, 0.00722609, 0.00722609, 0.00722609, 0.00722609", \
            "0.00802719, 0.00802719, 0.00802719, 0.00802719, 0.00802719, 0.00802719", \
            "0.0102393, 0.0102393, 0.0102393, 0.0102393, 0.0102393, 0.0102393", \
            "0.0146955, 0.0146955, 0.0146955, 0.0146955, 0.0146955, 0.0146955" \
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
            "0.11984, 0.135873, 0.230451, 0.314097, 0.453733, 0.688455", \
            "0.117321, 0.133401, 0.2281, 0.311808, 0.45149, 0.686242", \
            "0.109285, 0.125649, 0.220935, 0.304874, 0.444741, 0.679628", \
            "0.104106, 0.120769, 0.216386, 0.300398, 0.440341, 0.675307", \
            "0.106773, 0.122101, 0.214956, 0.297773, 0.43665, 0.670815", \
            "0.120888, 0.132602, 0.219534, 0.300077, 0.436628, 0.668684" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0555469, 0.0290677, -0.0757898, -0.161652, -0.302856, -0.538671", \
            "0.0521826, 0.0256803, -0.0792234, -0.165103, -0.30631, -0.542121", \
            "0.0472337, 0.0207149, -0.0842581, -0.170167, -0.311387, -0.547192", \
            "0.0441098, 0.0175646, -0.0875008, -0.173439, -0.314673, -0.550478", \
            "0.0390688, 0.0124675, -0.09272, -0.178698, -0.319955, -0.555769", \
            "0.0322068, 0.00553955, -0.0997998, -0.185824, -0.327107, -0.562935" \
          );
        }
      }
    }
  }
}

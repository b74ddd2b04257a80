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
      capacitance : 0.00874977;
      rise_capacitance : 0.0087574;
      fall_capacitance : 0.00874215;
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
            "0.386135, 0.435322, 0.588525, 0.70642, 0.90239, 1.23099", \
            "0.411185, 0.46029, 0.61344, 0.731396, 0.92742, 1.25605", \
            "0.50151, 0.550103, 0.702731, 0.820866, 1.01706, 1.34583", \
            "0.629879, 0.677853, 0.829368, 0.947423, 1.1436, 1.47237", \
            "0.951703, 1.00174, 1.15255, 1.2685, 1.46275, 1.79005", \
            "1.42292, 1.48267, 1.65364, 1.76883, 1.95905, 2.28255" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0724386, 0.114047, 0.284415, 0.443606, 0.717628, 1.17998", \
            "0.0720943, 0.113712, 0.284177, 0.443481, 0.71757, 1.17994", \
            "0.070202, 0.111689, 0.282774, 0.44274, 0.717204, 1.17971", \
            "0.0680183, 0.109512, 0.281248, 0.441894, 0.716719, 1.17939", \
            "0.0785093, 0.118853, 0.284155, 0.441976, 0.715977, 1.17877", \
            "0.109897, 0.154327, 0.315121, 0.459158, 0.719894, 1.17899" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.525456, 0.569049, 0.693523, 0.778573, 0.915554, 1.14482", \
            "0.552697, 0.596207, 0.720677, 0.805725, 0.942702, 1.17197", \
            "0.597654, 0.64116, 0.76556, 0.850579, 0.98754, 1.21681", \
            "0.629567, 0.67311, 0.797499, 0.882495, 1.01944, 1.2487", \
            "0.680359, 0.724064, 0.848891, 0.934009, 1.07105, 1.30033", \
            "0.751906, 0.795748, 0.920746, 1.00583, 1.14279, 1.37211" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0640854, 0.0959866, 0.204099, 0.301635, 0.47584, 0.778467", \
            "0.0642712, 0.0960103, 0.204164, 0.30166, 0.475844, 0.778466", \
            "0.0643589, 0.0961032, 0.204223, 0.301708, 0.475863, 0.778471", \
            "0.0644402, 0.0963283, 0.204359, 0.301788, 0.475893, 0.778477", \
            "0.0650872, 0.0969797, 0.205058, 0.302363, 0.476251, 0.778659", \
            "0.0655936, 0.0975815, 0.205452, 0.302498, 0.476299, 0.778826" \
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
            "-0.000905998, -0.000905961, -0.000905914, -0.000905904, -0.000905899, -0.000905898", \
            "-0.00112423, -0.00112424, -0.00112424, -0.00112424, -0.00112424, -0.00112424", \
            "-0.000688084, -0.000688083, -0.000688084, -0.000688084, -0.000688085, -0.000688087", \
            "7.0557e-05, 7.0557e-05, 7.05562e-05, 7.05552e-05, 7.05539e-05, 7.05508e-05", \
            "0.00222775, 0.00222776, 0.00222775, 0.00222775, 0.00222775, 0.00222775", \
            "0.00663306, 0.00663306, 0.00663304, 0.00663304, 0.00663304, 0.00663304" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00679271, 0.00679281, 0.0067929, 0.00679291, 0.00679294, 0.00679294", \
            "0.00671311, 0.00671311, 0.00671313, 0.00671313, 0.00671314, 0.00671314", \
            "0.00722675, 0.00722675, 0.00722675, 0.00722675, 0.00722676, 0.00722676", \
            "0.00802797, 0.00802797, 0.00802797, 0.00802797, 0.00802797, 0.00802797", \
            "0.0102408, 0.0102408, 0.0102408, 0.0102408, 0.0102408, 0.0102408", \
            "0.0146959, 0.0146959, 0.0146959, 0.0146959, 0.0146959, 0.0146959" \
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
            "0.119752, 0.135788, 0.230369, 0.314017, 0.45365, 0.688373", \
            "0.117303, 0.133386, 0.228087, 0.311795, 0.451477, 0.686226", \
            "0.109273, 0.125639, 0.220928, 0.304864, 0.444731, 0.679618", \
            "0.104083, 0.120748, 0.216366, 0.300378, 0.440321, 0.675288", \
            "0.106769, 0.122096, 0.214949, 0.297766, 0.436643, 0.670808", \
            "0.120885, 0.132602, 0.219531, 0.300081, 0.436625, 0.668681" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0555733, 0.0290941, -0.0757634, -0.161626, -0.302833, -0.538648", \
            "0.052176, 0.0256737, -0.0792267, -0.165106, -0.306316, -0.542128", \
            "0.0472304, 0.0207116, -0.0842614, -0.17017, -0.31139, -0.547195", \
            "0.0441098, 0.0175646, -0.0874975, -0.173439, -0.314673, -0.550478", \
            "0.0390688, 0.0124642, -0.0927233, -0.178702, -0.319958, -0.555773", \
            "0.0322035, 0.00553955, -0.0997998, -0.185821, -0.327107, -0.562935" \
          );
        }
      }
    }
  }
}

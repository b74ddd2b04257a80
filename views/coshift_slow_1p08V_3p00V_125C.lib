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
      capacitance : 0.00846484;
      rise_capacitance : 0.00847236;
      fall_capacitance : 0.00845731;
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
            "0.774228, 0.864276, 1.13405, 1.32417, 1.63738, 2.16382", \
            "0.801775, 0.891778, 1.16148, 1.35162, 1.66486, 2.19133", \
            "0.881437, 0.971096, 1.2403, 1.4305, 1.74391, 2.27051", \
            "0.997864, 1.08695, 1.35518, 1.54538, 1.85896, 2.38569", \
            "1.33235, 1.42009, 1.68541, 1.8752, 2.18874, 2.71551", \
            "1.99506, 2.08419, 2.34568, 2.53249, 2.84306, 3.36741" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.140587, 0.214326, 0.488683, 0.734588, 1.16978, 1.91844", \
            "0.140469, 0.214132, 0.4885, 0.734471, 1.16973, 1.91842", \
            "0.139096, 0.212697, 0.487217, 0.733643, 1.16938, 1.91825", \
            "0.136894, 0.210394, 0.485135, 0.732309, 1.1688, 1.91795", \
            "0.132215, 0.205354, 0.480596, 0.729401, 1.16741, 1.91716", \
            "0.14538, 0.215528, 0.483074, 0.729517, 1.16623, 1.91603" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "1.03995, 1.11483, 1.31909, 1.4473, 1.64473, 1.9721", \
            "1.07064, 1.14553, 1.34985, 1.47807, 1.67551, 2.00289", \
            "1.13698, 1.21178, 1.41603, 1.54424, 1.74168, 2.06906", \
            "1.18491, 1.25972, 1.46394, 1.59213, 1.78955, 2.11693", \
            "1.26393, 1.33877, 1.54299, 1.67116, 1.86855, 2.1959", \
            "1.35866, 1.43384, 1.63894, 1.76746, 1.96508, 2.2926" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.120135, 0.173555, 0.333366, 0.466255, 0.708904, 1.14343", \
            "0.120184, 0.173606, 0.333427, 0.466293, 0.708916, 1.14343", \
            "0.120216, 0.173681, 0.333515, 0.466345, 0.708947, 1.14344", \
            "0.120329, 0.173763, 0.333566, 0.466396, 0.708965, 1.14344", \
            "0.120565, 0.174041, 0.333858, 0.466589, 0.709047, 1.14346", \
            "0.121571, 0.175297, 0.335333, 0.467902, 0.710015, 1.14399" \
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
            "-0.000524388, -0.000524342, -0.000524305, -0.0005243, -0.000524298, -0.0005243", \
            "-0.00077986, -0.000779864, -0.000779864, -0.000779863, -0.000779864, -0.000779868", \
            "-0.000704837, -0.000704837, -0.000704839, -0.000704841, -0.000704844, -0.000704849", \
            "-0.000446967, -0.000446967, -0.000446968, -0.000446969, -0.000446972, -0.000446978", \
            "0.000350934, 0.000350934, 0.000350932, 0.00035093, 0.000350927, 0.000350922", \
            "0.00205919, 0.00205919, 0.00205918, 0.00205918, 0.00205918, 0.00205916" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00544225, 0.00544236, 0.00544244, 0.00544245, 0.00544246, 0.00544246", \
            "0.0052537, 0.00525371, 0.00525374, 0.00525374, 0.00525375, 0.00525375", \
            "0.00535757, 0.00535757, 0.00535757, 0.00535757, 0.00535757, 0.00535757", \
            "0.00561424, 0.00561424, 0.00561424, 0.00561424, 0.00561424, 0.00561424", \
            "0.0063999, 0.0063999, 0.0063999, 0.0063999, 0.0063999, 0.0063999", \
            "0.00809015, 0.00809015, 0.00809015, 0.00809015, 0.00809015, 0.00809015" \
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
            "0.0965908, 0.108749, 0.185407, 0.254025, 0.368967, 0.562605", \
            "0.0959467, 0.108115, 0.184802, 0.253438, 0.368395, 0.562042", \
            "0.0919413, 0.104188, 0.181076, 0.249808, 0.364855, 0.558565", \
            "0.0882758, 0.10065, 0.177824, 0.246677, 0.361826, 0.55562", \
            "0.0829256, 0.0955727, 0.17318, 0.242144, 0.357401, 0.551294", \
            "0.0846918, 0.0967011, 0.172478, 0.240536, 0.354926, 0.548126" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0492953, 0.0269243, -0.0610687, -0.132394, -0.249373, -0.444478", \
            "0.0478454, 0.0254744, -0.0625336, -0.133862, -0.250841, -0.445946", \
            "0.0449766, 0.0225936, -0.0654414, -0.136784, -0.253769, -0.448871", \
            "0.0430198, 0.0206338, -0.0674222, -0.138777, -0.255768, -0.45087", \
            "0.0400888, 0.0176818, -0.0704522, -0.141837, -0.258846, -0.453951", \
            "0.0365553, 0.0141093, -0.0741207, -0.145539, -0.262572, -0.457689" \
          );
        }
      }
    }
  }
}

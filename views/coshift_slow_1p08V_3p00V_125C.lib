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
      capacitance : 0.00846619;
      rise_capacitance : 0.00847267;
      fall_capacitance : 0.00845972;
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
            "0.774527, 0.864569, 1.13434, 1.32446, 1.63767, 2.16411", \
            "0.801829, 0.891832, 1.16153, 1.35167, 1.66492, 2.19138", \
            "0.881441, 0.971103, 1.2403, 1.43051, 1.74392, 2.27052", \
            "0.997863, 1.08695, 1.35517, 1.54538, 1.85895, 2.38569", \
            "1.33235, 1.42008, 1.68541, 1.8752, 2.18873, 2.71551", \
            "1.99505, 2.08418, 2.34566, 2.53247, 2.84305, 3.3674" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.140591, 0.2143, 0.488669, 0.734588, 1.16979, 1.91846", \
            "0.140421, 0.21411, 0.488494, 0.734472, 1.16974, 1.91843", \
            "0.139053, 0.212678, 0.4872, 0.73365, 1.16939, 1.91827", \
            "0.13683, 0.210349, 0.485131, 0.732314, 1.16881, 1.91797", \
            "0.132132, 0.205303, 0.480608, 0.729413, 1.16741, 1.91718", \
            "0.145336, 0.215517, 0.483074, 0.729531, 1.16625, 1.91603" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "1.0401, 1.11499, 1.31924, 1.44744, 1.64488, 1.97225", \
            "1.07065, 1.14554, 1.34985, 1.47807, 1.67552, 2.00289", \
            "1.13696, 1.21177, 1.41602, 1.54423, 1.74167, 2.06905", \
            "1.18491, 1.25972, 1.46393, 1.59212, 1.78954, 2.11692", \
            "1.26393, 1.33877, 1.54297, 1.67115, 1.86854, 2.19589", \
            "1.35877, 1.43395, 1.63904, 1.76756, 1.96518, 2.2927" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.120052, 0.173496, 0.333382, 0.466248, 0.708918, 1.14344", \
            "0.120091, 0.173553, 0.333422, 0.466299, 0.708917, 1.14344", \
            "0.120201, 0.17365, 0.333522, 0.466365, 0.708962, 1.14345", \
            "0.120238, 0.173699, 0.333577, 0.466407, 0.70898, 1.14345", \
            "0.120531, 0.174021, 0.333846, 0.466581, 0.709054, 1.14346", \
            "0.121542, 0.175251, 0.335326, 0.4679, 0.710008, 1.144" \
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
            "-0.000521584, -0.000521545, -0.000521511, -0.000521506, -0.000521505, -0.000521507", \
            "-0.000780198, -0.000780201, -0.000780201, -0.000780201, -0.000780202, -0.000780205", \
            "-0.000704833, -0.000704833, -0.000704835, -0.000704836, -0.000704838, -0.000704844", \
            "-0.000446975, -0.000446975, -0.000446976, -0.000446978, -0.00044698, -0.000446985", \
            "0.000351021, 0.000351021, 0.000351019, 0.000351018, 0.000351015, 0.000351009", \
            "0.00205947, 0.00205947, 0.00205946, 0.00205946, 0.00205946, 0.00205945" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00545252, 0.00545263, 0.00545271, 0.00545272, 0.00545273, 0.00545273", \
            "0.00525547, 0.00525548, 0.0052555, 0.00525551, 0.00525552, 0.00525552", \
            "0.00535754, 0.00535754, 0.00535754, 0.00535754, 0.00535755, 0.00535755", \
            "0.0056143, 0.0056143, 0.0056143, 0.0056143, 0.0056143, 0.0056143", \
            "0.00640002, 0.00640002, 0.00640002, 0.00640002, 0.00640002, 0.00640002", \
            "0.0080905, 0.0080905, 0.0080905, 0.0080905, 0.0080905, 0.0080905" \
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
            "0.0966214, 0.108779, 0.185436, 0.254055, 0.368997, 0.562632", \
            "0.0959518, 0.10812, 0.184806, 0.253441, 0.368401, 0.562048", \
            "0.0919425, 0.104189, 0.181077, 0.249808, 0.364855, 0.558565", \
            "0.0882764, 0.10065, 0.177824, 0.246677, 0.361826, 0.555617", \
            "0.0829247, 0.0955715, 0.173177, 0.242144, 0.357398, 0.551294", \
            "0.0846888, 0.0966981, 0.172475, 0.240533, 0.354923, 0.548123" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0492833, 0.0269153, -0.0610777, -0.132403, -0.249382, -0.444487", \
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
      capacitance : 0.0068273;
      rise_capacitance : 0.00689428;
      fall_capacitance : 0.00676033;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDH + VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.0692324;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "1.13938, 1.23987, 1.69111, 2.07338, 2.7068, 3.76724", \
            "1.18014, 1.2807, 1.73207, 2.11436, 2.74779, 3.80821", \
            "1.30424, 1.40483, 1.85656, 2.23888, 2.87217, 3.9324", \
            "1.4502, 1.55084, 2.00298, 2.38536, 3.01844, 4.07832", \
            "1.78733, 1.88816, 2.34103, 2.7236, 3.35628, 4.4153", \
            "2.30765, 2.4087, 2.86256, 3.24555, 3.87806, 4.93606" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.145969, 0.278658, 0.914056, 1.45606, 2.35314, 3.85592", \
            "0.145971, 0.278661, 0.914069, 1.45607, 2.35315, 3.85603", \
            "0.145972, 0.278671, 0.914071, 1.45607, 2.35312, 3.85604", \
            "0.145978, 0.278672, 0.914057, 1.45607, 2.35317, 3.85602", \
            "0.145987, 0.278674, 0.914067, 1.4561, 2.35318, 3.85599", \
            "0.146014, 0.278692, 0.914068, 1.45608, 2.3532, 3.85605" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "1.09614, 1.15917, 1.36948, 1.52995, 1.79083, 2.22608", \
            "1.1306, 1.19363, 1.40394, 1.56442, 1.82532, 2.26058", \
            "1.20971, 1.2728, 1.48318, 1.64368, 1.90461, 2.3399", \
            "1.26737, 1.33044, 1.54082, 1.70133, 1.96227, 2.39758", \
            "1.3609, 1.42395, 1.63427, 1.79477, 2.05573, 2.49107", \
            "1.47473, 1.53784, 1.74817, 1.90867, 2.16962, 2.60498" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.116527, 0.165431, 0.389932, 0.59299, 0.93879, 1.52636", \
            "0.116487, 0.165396, 0.389891, 0.592944, 0.938751, 1.52632", \
            "0.116418, 0.165349, 0.389849, 0.5929, 0.938705, 1.52627", \
            "0.116395, 0.165334, 0.389842, 0.592885, 0.938687, 1.52626", \
            "0.116429, 0.165379, 0.389867, 0.592901, 0.938701, 1.52625", \
            "0.116678, 0.165608, 0.389991, 0.592962, 0.938716, 1.52625" \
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
            "-0.000667682, -0.000664755, -0.000662071, -0.000661582, -0.000661265, -0.000661079", \
            "-0.000937577, -0.00093729, -0.000936226, -0.000935878, -0.000935619, -0.000935452", \
            "-0.000895474, -0.000895699, -0.000895905, -0.000895883, -0.000895831, -0.000895783", \
            "-0.000656888, -0.000657099, -0.000657457, -0.000657544, -0.000657593, -0.000657617", \
            "0.000109409, 0.000109255, 0.000108902, 0.000108757, 0.000108623, 0.000108518", \
            "0.00177856, 0.00177845, 0.00177819, 0.00177804, 0.00177789, 0.00177775" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.00881759, 0.00882178, 0.00882494, 0.00882553, 0.00882597, 0.00882637", \
            "0.00859986, 0.00860117, 0.00860281, 0.0086032, 0.00860354, 0.00860388", \
            "0.00867516, 0.00867492, 0.008675, 0.00867513, 0.00867529, 0.00867552", \
            "0.00891231, 0.00891185, 0.00891146, 0.00891146, 0.00891154, 0.00891172", \
            "0.00965959, 0.00965907, 0.00965831, 0.00965817, 0.00965814, 0.00965825", \
            "0.0112963, 0.0112958, 0.011295, 0.0112948, 0.0112946, 0.0112946" \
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
            "0.0878884, 0.105378, 0.189333, 0.261178, 0.380362, 0.579733", \
            "0.0878068, 0.105298, 0.189256, 0.261103, 0.38029, 0.579655", \
            "0.0876736, 0.105165, 0.189123, 0.260965, 0.380137, 0.579472", \
            "0.0875976, 0.105089, 0.189047, 0.260881, 0.38002, 0.579301", \
            "0.0875016, 0.104994, 0.188956, 0.260782, 0.379858, 0.578968", \
            "0.0874409, 0.104936, 0.188956, 0.260818, 0.379849, 0.578572" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.118305, 0.0993852, 0.0160116, -0.0542388, -0.170367, -0.364891", \
            "0.117764, 0.0989139, 0.015648, -0.0545526, -0.17063, -0.365106", \
            "0.116976, 0.0981669, 0.0149499, -0.0552186, -0.171254, -0.365681", \
            "0.116584, 0.0977814, 0.0145521, -0.0556194, -0.171653, -0.366073", \
            "0.116147, 0.0973407, 0.0140724, -0.056115, -0.172158, -0.366585", \
            "0.115088, 0.0963562, 0.0132229, -0.0569177, -0.172919, -0.367353" \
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
      value : 142.042;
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
      capacitance : 0.0133114;
      rise_capacitance : 0.0133202;
      fall_capacitance : 0.0133026;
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
            "1.03852, 1.08673, 1.30049, 1.48317, 1.78718, 2.29751", \
            "1.08387, 1.13224, 1.34609, 1.52873, 1.83275, 2.34315", \
            "1.20502, 1.25349, 1.46762, 1.65024, 1.95422, 2.46467", \
            "1.34825, 1.39688, 1.61145, 1.79404, 2.09777, 2.60793", \
            "1.67258, 1.72154, 1.93702, 2.1197, 2.42297, 2.93226", \
            "2.19424, 2.24345, 2.45995, 2.64306, 2.9463, 3.45486" \
          );
        }
        rise_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.106188, 0.1677, 0.471592, 0.733151, 1.16552, 1.88921", \
            "0.106189, 0.167697, 0.471597, 0.733145, 1.16551, 1.88918", \
            "0.106194, 0.167698, 0.471592, 0.73315, 1.16552, 1.88922", \
            "0.106196, 0.167698, 0.471602, 0.733161, 1.16551, 1.88922", \
            "0.1062, 0.167708, 0.471605, 0.733142, 1.16551, 1.88923", \
            "0.106163, 0.167691, 0.471599, 0.733154, 1.16552, 1.88923" \
          );
        }
        cell_fall (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.919935, 0.96459, 1.1234, 1.24449, 1.44103, 1.76924", \
            "0.955176, 0.999827, 1.15866, 1.27976, 1.47631, 1.80453", \
            "1.04617, 1.09082, 1.24967, 1.37081, 1.56741, 1.89565", \
            "1.11734, 1.16197, 1.32081, 1.44197, 1.6386, 1.96688", \
            "1.23933, 1.28394, 1.44272, 1.56389, 1.76059, 2.08897", \
            "1.39749, 1.44216, 1.60106, 1.72225, 1.91894, 2.24736" \
          );
        }
        fall_transition (coshift_delay_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.112623, 0.149862, 0.319737, 0.472244, 0.73285, 1.17732", \
            "0.112622, 0.149862, 0.319738, 0.472238, 0.732844, 1.17732", \
            "0.112621, 0.149859, 0.319729, 0.472231, 0.732846, 1.17733", \
            "0.112617, 0.149863, 0.319734, 0.472228, 0.732842, 1.17734", \
            "0.112594, 0.149861, 0.319754, 0.472242, 0.732847, 1.17735", \
            "0.112916, 0.150113, 0.319671, 0.471938, 0.732507, 1.1771" \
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
            "-0.00163902, -0.0016376, -0.00163582, -0.00163541, -0.00163512, -0.00163495", \
            "-0.00192796, -0.00192777, -0.00192707, -0.00192678, -0.00192653, -0.00192636", \
            "-0.00193564, -0.00193566, -0.00193573, -0.00193574, -0.00193572, -0.00193571", \
            "-0.00173845, -0.00173844, -0.00173844, -0.00173844, -0.00173844, -0.00173845", \
            "-0.00105815, -0.00105814, -0.00105812, -0.00105811, -0.00105809, -0.00105811", \
            "0.000492018, 0.000492031, 0.000492061, 0.000492079, 0.000492098, 0.000492084" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0121724, 0.0121734, 0.0121745, 0.0121747, 0.0121749, 0.012175", \
            "0.0119197, 0.01192, 0.0119208, 0.0119209, 0.0119211, 0.0119212", \
            "0.0119529, 0.0119529, 0.011953, 0.0119531, 0.0119531, 0.0119532", \
            "0.0121686, 0.0121686, 0.0121686, 0.0121686, 0.0121686, 0.0121687", \
            "0.0128784, 0.0128784, 0.0128783, 0.0128783, 0.0128783, 0.0128783", \
            "0.0144562, 0.0144562, 0.0144562, 0.0144562, 0.0144562, 0.0144562" \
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
            "0.193319, 0.211729, 0.29631, 0.36801, 0.486819, 0.685659", \
            "0.193632, 0.212067, 0.296682, 0.368385, 0.487197, 0.686049", \
            "0.192811, 0.211249, 0.29589, 0.367605, 0.486444, 0.685329", \
            "0.192781, 0.211222, 0.295875, 0.367587, 0.486411, 0.68529", \
            "0.194185, 0.212632, 0.297306, 0.369021, 0.487794, 0.686583", \
            "0.197847, 0.216295, 0.301005, 0.372747, 0.491478, 0.69012" \
          );
        }
        fall_power (coshift_energy_6x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.22038, 0.198692, 0.103693, 0.025273, -0.101672, -0.308821", \
            "0.219859, 0.198217, 0.103347, 0.0250036, -0.101853, -0.308911", \
            "0.218317, 0.196745, 0.102126, 0.02396, -0.102667, -0.309463", \
            "0.217472, 0.195922, 0.101399, 0.0233168, -0.103184, -0.309818", \
            "0.21683, 0.195287, 0.100811, 0.0228108, -0.103536, -0.309956", \
            "0.216379, 0.194965, 0.100883, 0.0230337, -0.103139, -0.309339" \
          );
        }
      }
    }
  }
}

/* gethra_mt at corner tt (models tt, 25.0 C, 1.8 V).
   Written by `python3 -m gethra.charz lib` from one ngspice session per corner:
   gethra_mt__inv_1 from build/pex/tt/gethra_mt__inv_1.spice.
   Internal energy tables in pJ (1 pF x 1 V^2): energy drawn from all supplies over the
   edge minus 1/2 C_load V^2. Leakage in nW from all supplies, gmin of values.toml. */
library (gethra_mt) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  voltage_map (VDDV, 1.8);
  voltage_map (GNDV, 0);
  voltage_map (VDD, 1.8);
  voltage_map (GND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
  }
  cell (gethra_mt__inv_1) {
    area : 3.7536;
    cell_leakage_power : 2.671684;
    leakage_power () {
      when : "!A";
      value : 0.002948629;
    }
    leakage_power () {
      when : "A";
      value : 5.34042;
    }
    pg_pin (VDDV) {
      pg_type : primary_power;
      voltage_name : VDDV;
      related_bias_pin : VPB;
    }
    pg_pin (GNDV) {
      pg_type : primary_ground;
      voltage_name : GNDV;
      related_bias_pin : VNB;
    }
    pg_pin (VDD) {
      pg_type : backup_power;
      voltage_name : VDD;
    }
    pg_pin (GND) {
      pg_type : backup_ground;
      voltage_name : GND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
    pin (SL) {
      direction : input;
      capacitance : 0;
      related_power_pin : VDD;
      related_ground_pin : GND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003644808;
      rise_capacitance : 0.00364314;
      fall_capacitance : 0.003646476;
      max_transition : 1.5;
      related_power_pin : VDDV;
      related_ground_pin : GNDV;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_transition : 1.5;
      related_power_pin : VDDV;
      related_ground_pin : GNDV;
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.02181423, 0.02768649, 0.0424932, 0.0801884, 0.1789699, 0.4416357, 1.142538", \
            "0.02580532, 0.03132247, 0.04584475, 0.08364861, 0.1827091, 0.4455614, 1.146549", \
            "0.03381499, 0.040983, 0.05547224, 0.09270171, 0.1917154, 0.4547322, 1.155839", \
            "0.04359492, 0.05362101, 0.07501821, 0.1159729, 0.2138429, 0.4764166, 1.177454", \
            "0.06076841, 0.07344457, 0.102145, 0.1605896, 0.2683873, 0.5284991, 1.228181", \
            "0.09362191, 0.1100446, 0.1464704, 0.2238012, 0.3760206, 0.6547166, 1.348866", \
            "0.1566072, 0.178801, 0.2274184, 0.3269689, 0.5292533, 0.917631, 1.63921");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.01376994, 0.01636259, 0.02288417, 0.03949697, 0.08306844, 0.1989684, 0.5082594", \
            "0.01735198, 0.02013734, 0.02674028, 0.04352267, 0.08723561, 0.2032083, 0.5125305", \
            "0.02168497, 0.0261232, 0.0353222, 0.05313298, 0.09695924, 0.2130223, 0.5223889", \
            "0.02466968, 0.03144471, 0.0456508, 0.07221458, 0.1198707, 0.2358503, 0.545198", \
            "0.02347333, 0.03344712, 0.05450057, 0.09456043, 0.1649857, 0.28932, 0.5981414", \
            "0.01069132, 0.02492031, 0.05532136, 0.1141449, 0.2194191, 0.3991716, 0.7218024", \
            "-0.03021312, -0.010867, 0.03143604, 0.1154542, 0.2697638, 0.5376503, 0.9896311");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.01992097, 0.02769792, 0.0484474, 0.1037992, 0.2515452, 0.6460418, 1.699454", \
            "0.02009125, 0.02770152, 0.04844868, 0.1038021, 0.2515481, 0.6460423, 1.699453", \
            "0.0288788, 0.03387481, 0.05068315, 0.1038042, 0.2515511, 0.646047, 1.699454", \
            "0.03966929, 0.04920522, 0.06741245, 0.1109957, 0.251551, 0.6460475, 1.699454", \
            "0.05359054, 0.06596306, 0.09400417, 0.1478017, 0.2669194, 0.6460481, 1.699454", \
            "0.08452232, 0.09841432, 0.1320997, 0.2072091, 0.346827, 0.6741206, 1.699454", \
            "0.1515535, 0.1677806, 0.2070149, 0.2969664, 0.4922274, 0.8470989, 1.744884");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.006406935, 0.009394953, 0.01739642, 0.03877834, 0.09588609, 0.2483886, 0.6556202", \
            "0.007469836, 0.009993262, 0.01744161, 0.03877996, 0.09588648, 0.248389, 0.6556205", \
            "0.012746, 0.01581214, 0.02232145, 0.0401282, 0.09589296, 0.2483908, 0.6556224", \
            "0.02244697, 0.02709975, 0.03650309, 0.05462176, 0.1003089, 0.2483912, 0.6556226", \
            "0.04108764, 0.04804339, 0.06203422, 0.08791874, 0.1353535, 0.2578382, 0.6556224", \
            "0.07909991, 0.08926263, 0.1098803, 0.1477457, 0.2148097, 0.3359782, 0.6715858", \
            "0.1585611, 0.1731045, 0.2034333, 0.2594695, 0.3570158, 0.5271853, 0.8371554");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.01122606, 0.01276952, 0.01665354, 0.02653289, 0.05242287, 0.1212713, 0.3049916", \
            "0.01114693, 0.01260392, 0.01642661, 0.02635185, 0.05232775, 0.1212316, 0.3049766", \
            "0.01142291, 0.01277982, 0.01643752, 0.02623387, 0.05221436, 0.1211717, 0.3049533", \
            "0.01245402, 0.01370764, 0.0171543, 0.0266209, 0.05231552, 0.1211704, 0.304943", \
            "0.0153272, 0.0164304, 0.01959892, 0.02857269, 0.05354048, 0.1217363, 0.3051598", \
            "0.02266809, 0.02350861, 0.02618317, 0.0344152, 0.0582138, 0.1247538, 0.3066721", \
            "0.0404905, 0.04102608, 0.04293859, 0.04977538, 0.07169802, 0.1354151, 0.3134957");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "-0.004178326, -0.005358009, -0.008733109, -0.01818575, -0.0438442, -0.1125831, -0.2962337", \
            "-0.004565214, -0.005732538, -0.009027324, -0.01836015, -0.04392397, -0.1126163, -0.2962474", \
            "-0.004754688, -0.005972157, -0.009323306, -0.01858414, -0.04404434, -0.1126684, -0.2962665", \
            "-0.004088364, -0.005491372, -0.00911424, -0.01860191, -0.04410226, -0.1127013, -0.2962826", \
            "-0.001372176, -0.003006616, -0.007114588, -0.01734494, -0.04346772, -0.1123967, -0.2961447", \
            "0.00596748, 0.004085565, -0.0006108397, -0.01204391, -0.03992914, -0.1103906, -0.2951221", \
            "0.02384186, 0.02171279, 0.01638083, 0.003450886, -0.02737372, -0.101941, -0.2902512");
        }
      }
    }
  }
  cell (gethra_mt__tap_1) {
    area : 1.2512;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDDV) {
      pg_type : primary_power;
      voltage_name : VDDV;
    }
    pg_pin (GNDV) {
      pg_type : primary_ground;
      voltage_name : GNDV;
    }
    pg_pin (VDD) {
      pg_type : backup_power;
      voltage_name : VDD;
    }
    pg_pin (GND) {
      pg_type : backup_ground;
      voltage_name : GND;
    }
    pin (SL) {
      direction : input;
      capacitance : 0;
      related_power_pin : VDD;
      related_ground_pin : GND;
    }
  }
  cell (gethra_mt__railtie_1) {
    area : 1.2512;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDDV) {
      pg_type : primary_power;
      voltage_name : VDDV;
    }
    pg_pin (GNDV) {
      pg_type : primary_ground;
      voltage_name : GNDV;
    }
    pg_pin (VDD) {
      pg_type : backup_power;
      voltage_name : VDD;
    }
    pg_pin (GND) {
      pg_type : backup_ground;
      voltage_name : GND;
    }
    pin (SL) {
      direction : input;
      capacitance : 0;
      related_power_pin : VDD;
      related_ground_pin : GND;
    }
  }
}

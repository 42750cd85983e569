/* gethra_mt at corner fs (models fs, 25.0 C, 1.8 V).
   Written by `python3 -m gethra.charz lib` from one ngspice session per corner:
   gethra_mt__inv_1 from build/pex/fs/gethra_mt__inv_1.spice.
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
  operating_conditions ("fs_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "fs_025C_1v80";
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
    cell_leakage_power : 143.2527;
    leakage_power () {
      when : "!A";
      value : 0.0003241829;
    }
    leakage_power () {
      when : "A";
      value : 286.5051;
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
      capacitance : 0.003854638;
      rise_capacitance : 0.003852622;
      fall_capacitance : 0.003856654;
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
            "0.01931967, 0.0242061, 0.03651224, 0.06780969, 0.1498247, 0.3679298, 0.94994", \
            "0.02311209, 0.02768122, 0.03974221, 0.07112733, 0.1533613, 0.3716082, 0.9536823", \
            "0.02843742, 0.03520776, 0.04880656, 0.07969251, 0.1618543, 0.3802026, 0.9623536", \
            "0.03219974, 0.04189832, 0.062511, 0.1013109, 0.1826331, 0.4005234, 0.9825399", \
            "0.03534669, 0.04763291, 0.07545932, 0.1320392, 0.2332136, 0.4492841, 1.029951", \
            "0.03570254, 0.05173555, 0.08720827, 0.1623022, 0.3097845, 0.5665289, 1.142791", \
            "0.02364229, 0.0454003, 0.09303999, 0.1902185, 0.3868019, 0.7627927, 1.412909");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.01576898, 0.01869758, 0.026014, 0.04451199, 0.09285638, 0.2213409, 0.5641661", \
            "0.01987765, 0.02279649, 0.03021178, 0.0489299, 0.09746334, 0.2260469, 0.5689143", \
            "0.02676238, 0.03125788, 0.04055025, 0.05953785, 0.1082332, 0.2369455, 0.579876", \
            "0.03563888, 0.04238479, 0.05663369, 0.08343861, 0.1336812, 0.2623234, 0.6052484", \
            "0.04812946, 0.05800363, 0.07896716, 0.1191217, 0.190049, 0.3218607, 0.6641871", \
            "0.06701026, 0.08100473, 0.1110954, 0.1697486, 0.2753634, 0.4562422, 0.8020088", \
            "0.09980741, 0.1185935, 0.1600178, 0.2431302, 0.397161, 0.6661052, 1.120776");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.01811163, 0.02473876, 0.04242829, 0.08961899, 0.2155941, 0.5519581, 1.450139", \
            "0.01915034, 0.02484451, 0.04242876, 0.08962466, 0.2155962, 0.5519584, 1.450138", \
            "0.03002729, 0.03340077, 0.04647231, 0.08963955, 0.2156021, 0.551962, 1.450139", \
            "0.04031696, 0.0492429, 0.06704466, 0.1014418, 0.216006, 0.5519625, 1.450139", \
            "0.05465044, 0.06670234, 0.09387214, 0.1443451, 0.241622, 0.5522412, 1.450139", \
            "0.08674155, 0.1000904, 0.1327624, 0.205991, 0.3380224, 0.6031769, 1.450139", \
            "0.1574139, 0.1723869, 0.2099599, 0.2972883, 0.4878926, 0.8215976, 1.543435");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.007100935, 0.01042262, 0.0192983, 0.04301268, 0.1063484, 0.275477, 0.7271054", \
            "0.007596632, 0.01057876, 0.01930278, 0.0430149, 0.1063493, 0.2754776, 0.7271057", \
            "0.01297539, 0.01606109, 0.02269882, 0.04348712, 0.1063539, 0.27548, 0.7271073", \
            "0.02271557, 0.02742079, 0.0370202, 0.05528449, 0.1084847, 0.2754803, 0.7271076", \
            "0.04181845, 0.04884386, 0.063003, 0.08922479, 0.1372982, 0.2799708, 0.7271075", \
            "0.08145328, 0.09166675, 0.1123913, 0.1505072, 0.2181383, 0.3430333, 0.7335041", \
            "0.165742, 0.1802008, 0.2103926, 0.2663161, 0.3641122, 0.5353185, 0.8637298");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.01211176, 0.01365781, 0.01754347, 0.02741717, 0.05329648, 0.1221268, 0.3058051", \
            "0.0120411, 0.01349885, 0.01732497, 0.02724781, 0.05321034, 0.1220925, 0.3057936", \
            "0.01237722, 0.01372888, 0.01737849, 0.02716515, 0.05312469, 0.1220498, 0.3057805", \
            "0.01357941, 0.01482371, 0.01824969, 0.02767866, 0.05332009, 0.1221086, 0.3058042", \
            "0.01687297, 0.01796048, 0.02109629, 0.0300057, 0.0548571, 0.1228922, 0.3061475", \
            "0.02521227, 0.02603213, 0.02865328, 0.03678506, 0.06040613, 0.1266303, 0.3081376", \
            "0.04535003, 0.0458689, 0.04772228, 0.05440121, 0.07605141, 0.139302, 0.3165742");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "-0.004639895, -0.005773692, -0.009066172, -0.01838207, -0.04376153, -0.111808, -0.2936329", \
            "-0.005080698, -0.006208413, -0.009412814, -0.01858973, -0.04385548, -0.1118456, -0.2936468", \
            "-0.005249231, -0.006450625, -0.009738466, -0.01885063, -0.04399779, -0.1119055, -0.2936666", \
            "-0.004425718, -0.005825642, -0.009436474, -0.01883678, -0.04404915, -0.1119338, -0.2936757", \
            "-0.001300569, -0.002938736, -0.007054267, -0.01727939, -0.04324363, -0.1115342, -0.2934823", \
            "0.00702007, 0.005128522, 0.0004073267, -0.01106882, -0.03896315, -0.1090535, -0.2921796", \
            "0.02719629, 0.02505474, 0.01968519, 0.006666366, -0.02429473, -0.09888535, -0.2861812");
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

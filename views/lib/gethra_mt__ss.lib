/* gethra_mt at corner ss (models ss, 100.0 C, 1.6 V).
   Written by `python3 -m gethra.charz lib` from one ngspice session per corner:
   gethra_mt__inv_1 from build/pex/ss/gethra_mt__inv_1.spice.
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
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "ss_100C_1v60";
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
  voltage_map (VDDV, 1.6);
  voltage_map (GNDV, 0);
  voltage_map (VDD, 1.6);
  voltage_map (GND, 0);
  voltage_map (VPB, 1.6);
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
    cell_leakage_power : 7.888158;
    leakage_power () {
      when : "!A";
      value : 0.02197532;
    }
    leakage_power () {
      when : "A";
      value : 15.75434;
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
      capacitance : 0.003730783;
      rise_capacitance : 0.003728881;
      fall_capacitance : 0.003732686;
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
            "0.03256137, 0.04073359, 0.06119706, 0.1137013, 0.2521636, 0.6209823, 1.605451", \
            "0.03605794, 0.04403981, 0.06456907, 0.1174192, 0.2561795, 0.6251511, 1.609684", \
            "0.04635251, 0.05381462, 0.0738072, 0.1265751, 0.2656102, 0.6348149, 1.619464", \
            "0.05828927, 0.07088174, 0.09694546, 0.1493976, 0.28805, 0.6573315, 1.642098", \
            "0.06953031, 0.08778036, 0.1271284, 0.2013252, 0.3420727, 0.7102434, 1.694648", \
            "0.08160345, 0.1054221, 0.1591788, 0.2686976, 0.464412, 0.8359181, 1.817532", \
            "0.0924897, 0.1237666, 0.193901, 0.3414136, 0.6290548, 1.126802, 2.107647");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.02083403, 0.02469401, 0.03445801, 0.05949266, 0.1253716, 0.3007476, 0.768827", \
            "0.02495821, 0.02891212, 0.03889348, 0.06420707, 0.130276, 0.3057438, 0.7738597", \
            "0.03418861, 0.03916761, 0.04972823, 0.07529988, 0.1416508, 0.317278, 0.7854653", \
            "0.04666943, 0.05447449, 0.07089105, 0.1016728, 0.1681735, 0.3439795, 0.8122636", \
            "0.06335602, 0.07522413, 0.1003162, 0.1477248, 0.2303731, 0.4059966, 0.8742158", \
            "0.08594821, 0.1036867, 0.1412998, 0.2129371, 0.3388269, 0.5508927, 1.017879", \
            "0.1175116, 0.1431198, 0.1982164, 0.3047437, 0.4943081, 0.8155508, 1.352684");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.03037324, 0.04135526, 0.0706659, 0.1488829, 0.3576974, 0.9152649, 2.404134", \
            "0.03037621, 0.04135626, 0.07066678, 0.1488881, 0.3576999, 0.9152666, 2.404132", \
            "0.03480723, 0.04355601, 0.07066924, 0.148891, 0.3577063, 0.915271, 2.404131", \
            "0.05600289, 0.06502534, 0.08401333, 0.1510233, 0.357706, 0.9152724, 2.404132", \
            "0.0772908, 0.09365475, 0.1266705, 0.1850991, 0.36324, 0.9152724, 2.404132", \
            "0.1113849, 0.1334262, 0.1830191, 0.2769747, 0.4382691, 0.923729, 2.404132", \
            "0.1788245, 0.2057559, 0.2688858, 0.404905, 0.6514923, 1.080626, 2.412282");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.01087427, 0.01547341, 0.0277747, 0.06064577, 0.1484333, 0.3828589, 1.008856", \
            "0.01087878, 0.01547764, 0.0277774, 0.06064603, 0.1484331, 0.3828599, 1.008855", \
            "0.01510213, 0.01864074, 0.02893967, 0.06065784, 0.1484353, 0.3828612, 1.008857", \
            "0.02568987, 0.03091179, 0.04207737, 0.06716687, 0.1484958, 0.3828612, 1.008857", \
            "0.04575594, 0.05356365, 0.06970787, 0.1008639, 0.1666317, 0.3829517, 1.008857", \
            "0.08533111, 0.09687048, 0.1205986, 0.1653054, 0.2470844, 0.4224309, 1.008858", \
            "0.1656547, 0.1827464, 0.2180065, 0.2834585, 0.4000321, 0.6089936, 1.084241");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.009484592, 0.01068834, 0.01369845, 0.02142839, 0.04182884, 0.09617732, 0.2412504", \
            "0.009328947, 0.0105102, 0.01354204, 0.02133579, 0.04178763, 0.09616214, 0.2412455", \
            "0.009324819, 0.01044494, 0.01341463, 0.02121357, 0.04171832, 0.09613411, 0.2412374", \
            "0.009617811, 0.01067016, 0.01351586, 0.0211877, 0.04165553, 0.09609519, 0.2412229", \
            "0.01063178, 0.0116045, 0.01428627, 0.02168208, 0.04186379, 0.09615678, 0.2412426", \
            "0.01338994, 0.01423701, 0.01668196, 0.02366688, 0.04321818, 0.09686097, 0.2415492", \
            "0.0203468, 0.02099654, 0.02303742, 0.02936273, 0.04789749, 0.1000684, 0.2432815");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "-0.003066863, -0.004019787, -0.006721584, -0.01422284, -0.0345061, -0.08880142, -0.233839", \
            "-0.003397432, -0.004312782, -0.006930799, -0.01433612, -0.03455673, -0.0888219, -0.2338477", \
            "-0.00373996, -0.004658214, -0.00723144, -0.01452879, -0.03464849, -0.08885913, -0.2338607", \
            "-0.00382268, -0.004814325, -0.007479506, -0.01476715, -0.03479322, -0.08892636, -0.2338896", \
            "-0.003062262, -0.004205851, -0.00713784, -0.01471269, -0.03484399, -0.08896428, -0.2339065", \
            "-0.0004050021, -0.001720158, -0.005036701, -0.01328212, -0.03410966, -0.08862306, -0.233748", \
            "0.006571029, 0.005063785, 0.00128885, -0.007922405, -0.03032737, -0.08643729, -0.2326126");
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

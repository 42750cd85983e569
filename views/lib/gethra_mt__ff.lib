/* gethra_mt at corner ff (models ff, -40.0 C, 1.95 V).
   Written by `python3 -m gethra.charz lib` from one ngspice session per corner:
   gethra_mt__inv_1 from build/pex/ff/gethra_mt__inv_1.spice.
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
  nom_temperature : -40;
  nom_voltage : 1.95;
  operating_conditions ("ff_n40C_1v95") {
    process : 1;
    temperature : -40;
    voltage : 1.95;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "ff_n40C_1v95";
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
  voltage_map (VDDV, 1.95);
  voltage_map (GNDV, 0);
  voltage_map (VDD, 1.95);
  voltage_map (GND, 0);
  voltage_map (VPB, 1.95);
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
    cell_leakage_power : 0.857327;
    leakage_power () {
      when : "!A";
      value : 0.0002247947;
    }
    leakage_power () {
      when : "A";
      value : 1.714429;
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
      capacitance : 0.003644577;
      rise_capacitance : 0.003643236;
      fall_capacitance : 0.003645917;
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
            "0.01586742, 0.02015834, 0.03120886, 0.05946977, 0.1331984, 0.3288308, 0.8506185", \
            "0.02020896, 0.02412902, 0.03470217, 0.06276677, 0.136649, 0.3324624, 0.8543482", \
            "0.02608011, 0.032005, 0.04470308, 0.07191953, 0.145315, 0.3410843, 0.8630335", \
            "0.03715221, 0.04455142, 0.06124264, 0.09505943, 0.1674137, 0.3620018, 0.8834706", \
            "0.06010732, 0.06946572, 0.09012591, 0.1344767, 0.2218549, 0.4136659, 0.9323685", \
            "0.1063269, 0.1191257, 0.1465703, 0.2023326, 0.3175631, 0.5404454, 1.051529", \
            "0.2028155, 0.2201213, 0.257905, 0.3330461, 0.4789437, 0.7752472, 1.342665");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.01020413, 0.0121132, 0.01691885, 0.02911549, 0.06101565, 0.1457986, 0.3720143", \
            "0.01248625, 0.01502747, 0.02035036, 0.0326211, 0.06461679, 0.1494553, 0.3756968", \
            "0.01332881, 0.01731567, 0.02560182, 0.04099672, 0.07310629, 0.157957, 0.38421", \
            "0.01061846, 0.01644664, 0.0287108, 0.05196672, 0.09302709, 0.1778928, 0.4039789", \
            "-0.001183799, 0.007164962, 0.02481881, 0.05880556, 0.1197055, 0.2249612, 0.4501796", \
            "-0.03477216, -0.0233252, 0.001327591, 0.04983501, 0.1386318, 0.2934841, 0.5592925", \
            "-0.1190785, -0.1041352, -0.07102339, -0.0039609, 0.122591, 0.3485393, 0.7378824");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.01402198, 0.01979195, 0.03518295, 0.07622671, 0.1857596, 0.4782168, 1.259152", \
            "0.01609283, 0.0207504, 0.03518467, 0.07622757, 0.1857626, 0.4782175, 1.259152", \
            "0.02349444, 0.02832817, 0.03975972, 0.07666231, 0.1857666, 0.4782212, 1.259152", \
            "0.02871853, 0.03640907, 0.05352055, 0.08717341, 0.1867351, 0.4782221, 1.259153", \
            "0.04273688, 0.05075543, 0.07096719, 0.116061, 0.2084838, 0.4791701, 1.259153", \
            "0.07502325, 0.08408644, 0.1059804, 0.1586783, 0.2749846, 0.5226233, 1.25933", \
            "0.1475781, 0.1564525, 0.1819341, 0.241258, 0.3791354, 0.6770505, 1.341499");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.004303949, 0.006457295, 0.01224801, 0.0277199, 0.06904113, 0.1793876, 0.4740482", \
            "0.006492292, 0.008373731, 0.01306833, 0.02772175, 0.06904231, 0.1793875, 0.4740485", \
            "0.01138362, 0.01416311, 0.01981018, 0.03169439, 0.06924543, 0.1793914, 0.4740502", \
            "0.02035802, 0.02454215, 0.0329213, 0.04849012, 0.07974931, 0.1797429, 0.4740501", \
            "0.0386874, 0.04484593, 0.05706272, 0.07941811, 0.1197355, 0.2026267, 0.474176", \
            "0.07722592, 0.08609887, 0.104024, 0.1365615, 0.1936586, 0.2961732, 0.5192405", \
            "0.16002, 0.1721856, 0.1981695, 0.2464689, 0.3296359, 0.4736568, 0.7332098");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "0.01269282, 0.01447307, 0.0190513, 0.03074082, 0.06121548, 0.1420662, 0.357706", \
            "0.01283615, 0.0144781, 0.01887438, 0.03050093, 0.06105576, 0.1419916, 0.3576765", \
            "0.01368368, 0.01519872, 0.01933944, 0.03062803, 0.0609967, 0.1419265, 0.3576448", \
            "0.01611767, 0.01748237, 0.02133351, 0.03209452, 0.06176903, 0.142214, 0.357739", \
            "0.02244702, 0.02353596, 0.02691515, 0.03695881, 0.06544308, 0.1443605, 0.3587219", \
            "0.03801192, 0.03874314, 0.04128175, 0.05000389, 0.07673352, 0.1528583, 0.3637524", \
            "0.07479181, 0.07521429, 0.07684805, 0.08330086, 0.106671, 0.17852, 0.3827224");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ( \
            "-0.005257766, -0.006630228, -0.0105545, -0.02160474, -0.05168839, -0.1323551, -0.3479119", \
            "-0.005603772, -0.006993383, -0.01089102, -0.02182124, -0.05179459, -0.1324006, -0.3479301", \
            "-0.00526891, -0.00684298, -0.01093444, -0.02194709, -0.0518826, -0.1324404, -0.3479453", \
            "-0.003153093, -0.004985599, -0.009593247, -0.02122575, -0.05154688, -0.1322879, -0.3478822", \
            "0.003084382, 0.0009530927, -0.004352236, -0.01727347, -0.04912176, -0.130976, -0.3472501", \
            "0.01864568, 0.01620633, 0.0101343, -0.004517169, -0.03946912, -0.1249177, -0.3439345", \
            "0.05545018, 0.05274247, 0.04592492, 0.02933742, -0.009951609, -0.102868, -0.3301783");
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

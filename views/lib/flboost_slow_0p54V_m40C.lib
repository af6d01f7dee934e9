/* flboost_slow_0p54V_m40C: flboost large-RC-load drivers, IHP SG13G2, mos_ss -40 C 0.54 V.
   Written by char/make_lib.py from ngspice runs of char/bench_char.sp.in on the netlists
   given to make (extracted, build/extract/<cell>/<cell>.rc.spice). Do not edit by hand.
   Delays 50 % -> 50 % of VDD; slews 20 % - 80 % as measured (slew_derate_from_library 1);
   the bench ramps the input linearly over slew/0.6 (0 - 100 %).
   Internal energy = supply energy - leakage - C*VDD^2 of the rising output (STA counts
   0.5*C*VDD^2 per toggle as switching power). Input cap = max over the table of the
   input charge per edge / VDD. Leakage per input state from DC operating points. */
library (flboost_slow_0p54V_m40C) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.54;
  voltage_map (VDD, 0.54);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_max_transition : 250;
  default_max_capacitance : 1.44;
  operating_conditions (slow_0p54V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 0.54;
  }
  default_operating_conditions : slow_0p54V_m40C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 1.5, 5, 15, 40, 100, 250");
    index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 1.5, 5, 15, 40, 100, 250");
    index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
  }
  cell (fl_bufrc_plain_4) {
    area : 29.0304;
    cell_leakage_power : 0.31343;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 0.223981;
    }
    leakage_power () {
      when : "A";
      value : 0.402878;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00381717;
      rise_capacitance : 0.00381717;
      fall_capacitance : 0.00379004;
      max_transition : 250;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 1.44;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.5, 1.5, 5, 15, 40, 100, 250");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "12.8478, 14.5339, 17.599, 26.4819, 39.7424, 66.2442, 119.227", \
            "13.571, 15.2573, 18.3263, 27.2126, 40.4742, 66.9806, 119.973", \
            "16.1066, 17.7906, 20.86, 29.7534, 43.0191, 69.5284, 122.538", \
            "23.3673, 25.0453, 28.1149, 37.0142, 50.287, 76.8029, 129.819", \
            "41.58, 43.2714, 46.3452, 55.2484, 68.5258, 95.0485, 148.072", \
            "85.5369, 87.2439, 90.3182, 99.2208, 112.499, 139.026, 192.055", \
            "189.597, 191.983, 195.194, 203.703, 216.519, 242.723, 295.577" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.5, 1.5, 5, 15, 40, 100, 250");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "3.75838, 5.52901, 9.58548, 22.2647, 41.4429, 79.8523, 156.699", \
            "3.75837, 5.52898, 9.5854, 22.2647, 41.4429, 79.8522, 156.699", \
            "3.75837, 5.52909, 9.58546, 22.2647, 41.4429, 79.8522, 156.699", \
            "3.75861, 5.52982, 9.58568, 22.2646, 41.4429, 79.8522, 156.699", \
            "3.7593, 5.53156, 9.58617, 22.2645, 41.4428, 79.8522, 156.699", \
            "3.78905, 5.54406, 9.58895, 22.2643, 41.4426, 79.8521, 156.699", \
            "7.61492, 8.72831, 11.7295, 22.9867, 41.64, 79.8587, 156.699" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.5, 1.5, 5, 15, 40, 100, 250");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "11.3881, 13.1715, 16.5903, 26.4893, 41.2737, 70.8207, 129.924", \
            "12.1144, 13.9246, 17.321, 27.224, 42.0096, 71.5613, 130.642", \
            "14.645, 16.467, 19.8635, 29.7742, 44.5645, 74.1192, 133.218", \
            "21.936, 23.736, 27.1306, 37.0474, 51.846, 81.4089, 140.515", \
            "40.1538, 41.9621, 45.3594, 55.2801, 70.0843, 99.6553, 158.771", \
            "83.8092, 85.6112, 88.9931, 98.9048, 113.708, 143.283, 202.406", \
            "184.511, 186.91, 190.38, 199.933, 214.299, 243.531, 302.467" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.5, 1.5, 5, 15, 40, 100, 250");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "3.42588, 5.58449, 10.4196, 25.2639, 47.6242, 92.376, 181.896", \
            "3.42582, 5.58442, 10.4196, 25.2639, 47.6242, 92.3761, 181.896", \
            "3.42584, 5.58446, 10.4196, 25.264, 47.6243, 92.3761, 181.896", \
            "3.42589, 5.58489, 10.4197, 25.264, 47.6243, 92.3761, 181.896", \
            "3.42635, 5.58584, 10.4198, 25.2639, 47.6243, 92.3761, 181.896", \
            "3.57018, 5.62663, 10.4239, 25.2636, 47.6241, 92.3762, 181.896", \
            "7.28839, 8.70166, 12.5297, 26.0702, 47.8783, 92.3982, 181.896" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.5, 1.5, 5, 15, 40, 100, 250");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "0.00338679, 0.00347198, 0.00353536, 0.00354345, 0.00353856, 0.00353364, 0.00352759", \
            "0.00338338, 0.0034859, 0.00353935, 0.00355479, 0.00354774, 0.0035385, 0.00353244", \
            "0.00336294, 0.00347278, 0.00352526, 0.00355586, 0.00355583, 0.00354497, 0.00353298", \
            "0.00335161, 0.00343307, 0.0034794, 0.0035202, 0.00353529, 0.00353685, 0.00352918", \
            "0.00329951, 0.00337351, 0.0034193, 0.00346561, 0.00349042, 0.00350765, 0.00351293", \
            "0.00324235, 0.00331546, 0.00336049, 0.0034088, 0.00343739, 0.00346163, 0.00347771", \
            "0.00318351, 0.0032583, 0.00330646, 0.00335289, 0.0033831, 0.0034122, 0.003438" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.5, 1.5, 5, 15, 40, 100, 250");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "0.00440703, 0.00452213, 0.00458076, 0.00459411, 0.00459273, 0.00459031, 0.00458855", \
            "0.00440481, 0.00452219, 0.00458588, 0.00460876, 0.0046026, 0.00459332, 0.00458847", \
            "0.00440048, 0.00451209, 0.00457443, 0.00461306, 0.0046155, 0.00460576, 0.00459106", \
            "0.00438002, 0.00447391, 0.00452809, 0.0045768, 0.00459617, 0.00460144, 0.00459385", \
            "0.00432611, 0.00440997, 0.00446265, 0.00451729, 0.00454755, 0.00456929, 0.00457827", \
            "0.00426462, 0.00434744, 0.00439945, 0.00445536, 0.00449001, 0.0045212, 0.00454478", \
            "0.0042022, 0.00428511, 0.00433664, 0.00439228, 0.00442788, 0.00446251, 0.0044941" \
          );
        }
      }
    }
  }
  cell (fl_tap) {
    area : 10.8864;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (fl_fill_1) {
    area : 3.6288;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (fl_fill_2) {
    area : 7.2576;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}

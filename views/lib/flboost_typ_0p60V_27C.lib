/* flboost_typ_0p60V_27C: flboost large-RC-load drivers, IHP SG13G2, mos_tt 27 C 0.6 V.
   Written by char/make_lib.py from ngspice runs of char/bench_char.sp.in on the netlists
   given to make (extracted, build/extract/<cell>/<cell>.rc.spice). Do not edit by hand.
   Delays 50 % -> 50 % of VDD; slews 20 % - 80 % as measured (slew_derate_from_library 1);
   the bench ramps the input linearly over slew/0.6 (0 - 100 %).
   Internal energy = supply energy - leakage - C*VDD^2 of the rising output (STA counts
   0.5*C*VDD^2 per toggle as switching power). Input cap = max over the table of the
   input charge per edge / VDD. Leakage per input state from DC operating points. */
library (flboost_typ_0p60V_27C) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 0.6;
  voltage_map (VDD, 0.6);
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
  default_max_transition : 25;
  default_max_capacitance : 1.44;
  operating_conditions (typ_0p60V_27C) {
    process : 1;
    temperature : 27;
    voltage : 0.6;
  }
  default_operating_conditions : typ_0p60V_27C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.5, 1.5, 4, 10, 25");
    index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.5, 1.5, 4, 10, 25");
    index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
  }
  cell (fl_bufrc_plain_4) {
    area : 29.0304;
    cell_leakage_power : 61.6677;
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
      value : 76.7775;
    }
    leakage_power () {
      when : "A";
      value : 46.558;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00405398;
      rise_capacitance : 0.00405398;
      fall_capacitance : 0.00403662;
      max_transition : 25;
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
          index_1 ("0.05, 0.15, 0.5, 1.5, 4, 10, 25");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "0.823693, 0.99054, 1.24394, 1.94167, 2.97606, 5.04106, 9.16843", \
            "0.884672, 1.05153, 1.30514, 2.00304, 3.03753, 5.10279, 9.23104", \
            "1.10028, 1.26679, 1.52028, 2.21868, 3.25339, 5.31887, 9.44792", \
            "1.72468, 1.89036, 2.14363, 2.84268, 3.87809, 5.94411, 10.0736", \
            "3.28923, 3.4591, 3.71117, 4.40898, 5.44452, 7.51102, 11.641", \
            "6.42474, 6.69544, 6.99649, 7.68887, 8.70397, 10.7538, 14.8755", \
            "12.4308, 12.9494, 13.4448, 14.2621, 15.2654, 17.2763, 21.3479" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.05, 0.15, 0.5, 1.5, 4, 10, 25");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "0.230503, 0.362375, 0.655593, 1.58659, 3.00273, 5.83914, 11.5135", \
            "0.230501, 0.362375, 0.655572, 1.58659, 3.00273, 5.83915, 11.5135", \
            "0.230507, 0.362495, 0.655628, 1.58659, 3.00273, 5.83915, 11.5135", \
            "0.230846, 0.363172, 0.655899, 1.5866, 3.00273, 5.83915, 11.5135", \
            "0.266737, 0.378237, 0.659862, 1.58682, 3.00275, 5.83916, 11.5135", \
            "0.556006, 0.637971, 0.836781, 1.64487, 3.01805, 5.84072, 11.5135", \
            "1.24465, 1.3279, 1.47563, 2.04376, 3.2366, 5.94033, 11.544" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.15, 0.5, 1.5, 4, 10, 25");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "0.79194, 0.972644, 1.25962, 2.05195, 3.22341, 5.55999, 10.2297", \
            "0.851466, 1.03282, 1.31993, 2.11239, 3.28392, 5.62102, 10.2917", \
            "1.06327, 1.24363, 1.53066, 2.32374, 3.49551, 5.8328, 10.5042", \
            "1.67123, 1.8503, 2.13704, 2.93119, 4.10392, 6.44189, 11.1138", \
            "3.15139, 3.33884, 3.62406, 4.41623, 5.58913, 7.92778, 12.6004", \
            "5.98411, 6.24683, 6.56958, 7.36113, 8.51762, 10.8376, 15.5007", \
            "11.2338, 11.6844, 12.139, 12.9947, 14.1426, 16.4381, 21.0594" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.05, 0.15, 0.5, 1.5, 4, 10, 25");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "0.23556, 0.397138, 0.742276, 1.80557, 3.41216, 6.62801, 13.0608", \
            "0.23556, 0.397137, 0.742262, 1.80557, 3.41216, 6.62801, 13.0608", \
            "0.235565, 0.397229, 0.742301, 1.80557, 3.41217, 6.62801, 13.0608", \
            "0.235852, 0.397773, 0.742506, 1.80558, 3.41217, 6.62801, 13.0608", \
            "0.285802, 0.421704, 0.749644, 1.80587, 3.41217, 6.62801, 13.0608", \
            "0.544449, 0.646848, 0.910098, 1.87318, 3.43492, 6.63194, 13.0608", \
            "1.16221, 1.23679, 1.41508, 2.18674, 3.63516, 6.74357, 13.1003" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.05, 0.15, 0.5, 1.5, 4, 10, 25");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "0.00418711, 0.00439544, 0.00451165, 0.0045644, 0.00457487, 0.0045802, 0.00457706", \
            "0.00416905, 0.00438263, 0.00450466, 0.00456138, 0.00456944, 0.00457117, 0.00456983", \
            "0.00413983, 0.00433663, 0.00445386, 0.00452768, 0.00454174, 0.00454287, 0.00454033", \
            "0.00406856, 0.00422445, 0.00433076, 0.00442959, 0.00446886, 0.00448679, 0.00449205", \
            "0.00396676, 0.00410368, 0.00420393, 0.00431428, 0.00437455, 0.00441588, 0.00443494", \
            "0.00389611, 0.00401294, 0.00410389, 0.00421118, 0.00428045, 0.00434098, 0.00438524", \
            "0.00388365, 0.00396843, 0.00404527, 0.00414273, 0.00421079, 0.00427852, 0.00434018" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.05, 0.15, 0.5, 1.5, 4, 10, 25");
          index_2 ("0.001, 0.02, 0.06, 0.18, 0.36, 0.72, 1.44");
          values ( \
            "0.00543795, 0.00568934, 0.005837, 0.00591107, 0.00593108, 0.00593832, 0.0059484", \
            "0.0054266, 0.0056812, 0.00583515, 0.00591336, 0.00592961, 0.00593562, 0.00593761", \
            "0.00540618, 0.0056439, 0.00579344, 0.00589046, 0.00591327, 0.00591952, 0.00591864", \
            "0.00533984, 0.00552799, 0.00566402, 0.00579318, 0.00584538, 0.00587132, 0.00588024", \
            "0.00523472, 0.00539522, 0.00552027, 0.00566224, 0.00574142, 0.00579781, 0.00582983", \
            "0.00515905, 0.00529115, 0.00540083, 0.00553607, 0.00562509, 0.00570457, 0.00576369", \
            "0.00513528, 0.00522802, 0.00531761, 0.00543609, 0.00552167, 0.00560938, 0.00568977" \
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

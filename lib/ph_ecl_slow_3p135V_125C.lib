/* ph_ecl_slow_3p135V_125C: written by characterize/characterize.py from ngspice runs on the extracted netlists */
library (ph_ecl_slow_3p135V_125C) {
  /* Current-mode cells. Liberty cannot state these properties of their pins:
     - D/D_N and CLK/CLK_N are differential pairs that switch together. complementary_pin
       names the partner of D and CLK, and the timing arcs are written on the true pin only.
     - Q and Q_N are a differential pair pulled up to VCC by 100 ohm loads. Their swing is a
       few hundred mV below VCC (output_voltage), so a CMOS-style CV^2 switching power on the
       output nets overstates the energy that the loads take.
     - The tail current flows at all times. cell_leakage_power and leakage_power carry the
       cell's supply current times VCC, which is static power, not leakage.
     - VBR is the tail's bias from ph_ecl_tail_bias, not a logic input; its capacitance is the
       small-signal value at 1 GHz. IL, where a cell has it, takes the latch current from
       ph_ecl_latch_sink. The tables hold for 1.5 mA there (code 6, SEL 1000) from an ideal
       source, and IL's capacitance is the small-signal value at 1 GHz.
     - internal_power of a clock or data edge is written on Q only, because Q and Q_N switch
       together; Q_N carries none. */
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 3.135;
  nom_temperature : 125;
  operating_conditions (slow_3p135V_125C) {
    process : 1;
    voltage : 3.135;
    temperature : 125;
  }
  default_operating_conditions : slow_3p135V_125C;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VCC, 3.135);
  voltage_map (VEE, 0);
  input_voltage (ecl_in_2p835_3p135) {
    vil : 2.8350;
    vih : 3.1350;
    vimin : 0;
    vimax : 3.135;
  }
  input_voltage (ecl_in_1p935_2p235) {
    vil : 1.9350;
    vih : 2.2350;
    vimin : 0;
    vimax : 3.135;
  }
  input_voltage (ecl_in_2p985_3p135) {
    vil : 2.9850;
    vih : 3.1350;
    vimin : 0;
    vimax : 3.135;
  }
  output_voltage (ecl_out_2p935_3p035) {
    vol : 2.9350;
    voh : 3.0350;
    vomin : 0;
    vomax : 3.135;
  }
  output_voltage (ecl_out_3p035_3p085) {
    vol : 3.0350;
    voh : 3.0850;
    vomin : 0;
    vomax : 3.135;
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 15, 30");
    index_2 ("2, 8, 20");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("5, 15, 30");
    index_2 ("5, 15, 30");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 15, 30");
    index_2 ("2, 8, 20");
  }
  cell (ph_ecl_latch_static) {
    area : 1006.9920;
    cell_leakage_power : 8620811.1;
    leakage_power () {
      when : "D & !D_N & CLK & !CLK_N";
      value : 8588990.8;
    }
    leakage_power () {
      when : "D & !D_N & !CLK & CLK_N";
      value : 8652631.3;
    }
    leakage_power () {
      when : "!D & D_N & CLK & !CLK_N";
      value : 8588990.8;
    }
    leakage_power () {
      when : "!D & D_N & !CLK & CLK_N";
      value : 8652631.3;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      complementary_pin : "D_N";
      input_voltage : ecl_in_2p835_3p135;
      capacitance : 10.29;
      rise_capacitance : 11.75;
      fall_capacitance : 8.837;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("-1.8750, -1.2500, -0.6250", "-3.1250, -1.8750, -1.2500", "-5.0000, -3.1250, -1.8750");
        }
        fall_constraint (constraint_3x3) {
          values ("-1.8750, -1.8750, -2.5000", "-3.1250, -3.1250, -3.1250", "-5.0000, -4.3750, -3.7500");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("2.5000, 1.8750, 1.2500", "3.1250, 2.5000, 1.8750", "5.6250, 3.7500, 1.8750");
        }
        fall_constraint (constraint_3x3) {
          values ("2.5000, 2.5000, 3.1250", "3.7500, 3.7500, 3.7500", "5.6250, 4.3750, 4.3750");
        }
      }
    }
    pin (D_N) {
      direction : input;
      input_voltage : ecl_in_2p835_3p135;
      capacitance : 10.09;
      rise_capacitance : 11.52;
      fall_capacitance : 8.668;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      complementary_pin : "CLK_N";
      input_voltage : ecl_in_1p935_2p235;
      capacitance : 18.55;
      rise_capacitance : 18.8;
      fall_capacitance : 18.31;
    }
    pin (CLK_N) {
      direction : input;
      input_voltage : ecl_in_1p935_2p235;
      capacitance : 19.2;
      rise_capacitance : 19.68;
      fall_capacitance : 18.73;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      output_voltage : ecl_out_2p935_3p035;
      max_capacitance : 20;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("3.7388, 4.2517, 5.1960", "4.6097, 5.2150, 6.3535", "5.2687, 5.9211, 7.1922");
        }
        rise_transition (delay_3x3) {
          values ("5.8361, 6.3478, 7.6015", "11.3507, 11.6318, 12.4136", "20.5536, 20.7476, 21.2245");
        }
        cell_fall (delay_3x3) {
          values ("3.3036, 3.7824, 4.6238", "3.4185, 4.0263, 5.1700", "2.9981, 3.6459, 4.9114");
        }
        fall_transition (delay_3x3) {
          values ("4.0806, 4.5525, 5.9463", "10.4753, 10.7046, 11.3093", "19.9667, 20.0889, 20.4942");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("5.1195, 5.6772, 6.7303", "4.7965, 5.3341, 6.3395", "3.2431, 3.8742, 5.0599");
        }
        rise_transition (delay_3x3) {
          values ("6.8431, 7.2817, 8.4187", "8.8168, 9.2547, 10.2831", "11.5355, 11.9746, 12.9120");
        }
        cell_fall (delay_3x3) {
          values ("6.3580, 6.8150, 7.6783", "6.3222, 6.8989, 7.9421", "4.5711, 5.3145, 6.6678");
        }
        fall_transition (delay_3x3) {
          values ("2.9536, 3.5972, 5.3357", "4.9568, 5.4110, 6.4096", "8.0602, 8.5746, 9.6020");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_3x3) {
          values ("-0.5485, -0.5525, -0.5530", "-0.4546, -0.4640, -0.4716", "-0.3199, -0.3247, -0.3241");
        }
        fall_power (power_3x3) {
          values ("0.5301, 0.5252, 0.5224", "0.6297, 0.6215, 0.6159", "0.7767, 0.7710, 0.7730");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          values ("-10.0125, -10.0110, -10.0236", "-10.0879, -10.1295, -10.1746", "-10.0994, -10.0987, -10.1101");
        }
        fall_power (power_3x3) {
          values ("-9.5405, -9.5381, -9.5517", "-9.7242, -9.7657, -9.8067", "-9.8825, -9.8788, -9.8952");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      output_voltage : ecl_out_2p935_3p035;
      max_capacitance : 20;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("3.3695, 3.8962, 4.8610", "3.5011, 4.1130, 5.2615", "3.0631, 3.7202, 4.9988");
        }
        rise_transition (delay_3x3) {
          values ("5.7943, 6.3307, 7.6102", "11.4017, 11.7034, 12.4793", "20.6214, 20.8003, 21.2637");
        }
        cell_fall (delay_3x3) {
          values ("3.6454, 4.1291, 4.9756", "4.5146, 5.1235, 6.2736", "5.1930, 5.8464, 7.1237");
        }
        fall_transition (delay_3x3) {
          values ("4.0991, 4.6378, 6.2526", "10.4156, 10.6818, 11.2550", "19.8928, 20.0691, 20.4365");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("5.1534, 5.7024, 6.7379", "4.8481, 5.3890, 6.4030", "3.3665, 4.0063, 5.2026");
        }
        rise_transition (delay_3x3) {
          values ("6.7262, 7.1995, 8.3652", "8.7962, 9.2540, 10.2736", "11.6114, 12.0806, 13.0445");
        }
        cell_fall (delay_3x3) {
          values ("6.3574, 6.8161, 7.6918", "6.2900, 6.8662, 7.9177", "4.4524, 5.2003, 6.5637");
        }
        fall_transition (delay_3x3) {
          values ("2.9246, 3.6187, 5.3995", "4.8899, 5.3516, 6.3746", "7.9046, 8.4335, 9.5017");
        }
      }
    }
    pin (VBR) {
      direction : input;
      capacitance : 8.284;
    }
  }
  cell (ph_ecl_latch_static_pair) {
    area : 2013.9840;
    cell_leakage_power : 17139209.6;
    leakage_power () {
      when : "D0 & !D_N0 & CLK0 & !CLK_N0 & D1 & !D_N1 & CLK1 & !CLK_N1";
      value : 17076156.9;
    }
    leakage_power () {
      when : "D0 & !D_N0 & !CLK0 & CLK_N0 & D1 & !D_N1 & !CLK1 & CLK_N1";
      value : 17202246.6;
    }
    leakage_power () {
      when : "!D0 & D_N0 & CLK0 & !CLK_N0 & !D1 & D_N1 & CLK1 & !CLK_N1";
      value : 17076188.2;
    }
    leakage_power () {
      when : "!D0 & D_N0 & !CLK0 & CLK_N0 & !D1 & D_N1 & !CLK1 & CLK_N1";
      value : 17202246.6;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    latch (IQ0, IQN0) {
      enable : "CLK0";
      data_in : "D0";
    }
    latch (IQ1, IQN1) {
      enable : "CLK1";
      data_in : "D1";
    }
    pin (D0) {
      direction : input;
      complementary_pin : "D_N0";
      input_voltage : ecl_in_2p835_3p135;
      capacitance : 10.3;
      rise_capacitance : 11.77;
      fall_capacitance : 8.833;
      timing () {
        related_pin : "CLK0";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("-1.8750, -1.2500, -0.6250", "-3.1250, -1.8750, -1.2500", "-5.0000, -3.1250, -1.8750");
        }
        fall_constraint (constraint_3x3) {
          values ("-1.8750, -1.8750, -2.5000", "-3.1250, -3.1250, -3.1250", "-5.0000, -4.3750, -3.7500");
        }
      }
      timing () {
        related_pin : "CLK0";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("2.5000, 1.8750, 1.2500", "3.1250, 2.5000, 1.8750", "5.6250, 3.7500, 1.8750");
        }
        fall_constraint (constraint_3x3) {
          values ("2.5000, 2.5000, 3.1250", "3.7500, 3.7500, 3.7500", "5.6250, 4.3750, 4.3750");
        }
      }
    }
    pin (D_N0) {
      direction : input;
      input_voltage : ecl_in_2p835_3p135;
      capacitance : 10.11;
      rise_capacitance : 11.54;
      fall_capacitance : 8.674;
    }
    pin (CLK0) {
      direction : input;
      clock : true;
      complementary_pin : "CLK_N0";
      input_voltage : ecl_in_1p935_2p235;
      capacitance : 18.54;
      rise_capacitance : 18.79;
      fall_capacitance : 18.29;
    }
    pin (CLK_N0) {
      direction : input;
      input_voltage : ecl_in_1p935_2p235;
      capacitance : 19.2;
      rise_capacitance : 19.68;
      fall_capacitance : 18.72;
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      output_voltage : ecl_out_2p935_3p035;
      max_capacitance : 20;
      timing () {
        related_pin : "D0";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("3.7372, 4.2590, 5.2208", "4.6111, 5.2264, 6.3822", "5.2657, 5.9295, 7.2218");
        }
        rise_transition (delay_3x3) {
          values ("5.8412, 6.3679, 7.6133", "11.3437, 11.6245, 12.4242", "20.5233, 20.7281, 21.2209");
        }
        cell_fall (delay_3x3) {
          values ("3.3130, 3.7984, 4.6491", "3.4269, 4.0483, 5.2082", "3.0126, 3.6727, 4.9589");
        }
        fall_transition (delay_3x3) {
          values ("4.0659, 4.5370, 5.9626", "10.4197, 10.6703, 11.2871", "19.9429, 20.0645, 20.4649");
        }
      }
      timing () {
        related_pin : "CLK0";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("5.0858, 5.6514, 6.7239", "4.7549, 5.2963, 6.3094", "3.1891, 3.8307, 5.0272");
        }
        rise_transition (delay_3x3) {
          values ("6.8550, 7.2987, 8.4063", "8.7769, 9.2240, 10.2939", "11.5290, 11.9589, 12.9317");
        }
        cell_fall (delay_3x3) {
          values ("6.3768, 6.8401, 7.7160", "6.3549, 6.9320, 7.9859", "4.5875, 5.3437, 6.7122");
        }
        fall_transition (delay_3x3) {
          values ("2.9380, 3.6058, 5.3533", "4.9277, 5.4044, 6.3977", "8.0233, 8.5382, 9.5859");
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (power_3x3) {
          values ("-0.5873, -0.5915, -0.5909", "-0.4921, -0.5024, -0.5100", "-0.3580, -0.3625, -0.3606");
        }
        fall_power (power_3x3) {
          values ("0.5650, 0.5593, 0.5613", "0.6656, 0.6577, 0.6510", "0.8183, 0.8106, 0.8108");
        }
      }
      internal_power () {
        related_pin : "CLK0";
        rise_power (power_3x3) {
          values ("-9.9858, -9.9816, -9.9990", "-10.0663, -10.1017, -10.1417", "-10.0618, -10.0600, -10.0729");
        }
        fall_power (power_3x3) {
          values ("-9.4318, -9.4323, -9.4462", "-9.6100, -9.6501, -9.6935", "-9.7578, -9.7554, -9.7748");
        }
      }
    }
    pin (Q_N0) {
      direction : output;
      function : "IQN0";
      output_voltage : ecl_out_2p935_3p035;
      max_capacitance : 20;
      timing () {
        related_pin : "D0";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("3.3714, 3.9096, 4.8900", "3.5123, 4.1361, 5.2992", "3.0802, 3.7474, 5.0485");
        }
        rise_transition (delay_3x3) {
          values ("5.8100, 6.3436, 7.6178", "11.3924, 11.6944, 12.4620", "20.6024, 20.7835, 21.2608");
        }
        cell_fall (delay_3x3) {
          values ("3.6521, 4.1415, 4.9989", "4.5155, 5.1347, 6.3024", "5.1890, 5.8535, 7.1519");
        }
        fall_transition (delay_3x3) {
          values ("4.0807, 4.6299, 6.2690", "10.3859, 10.6450, 11.2338", "19.8505, 20.0273, 20.4058");
        }
      }
      timing () {
        related_pin : "CLK0";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("5.1226, 5.6796, 6.7325", "4.8077, 5.3527, 6.3759", "3.3139, 3.9625, 5.1726");
        }
        rise_transition (delay_3x3) {
          values ("6.7350, 7.1988, 8.3576", "8.7589, 9.2143, 10.2860", "11.6504, 12.0758, 13.0634");
        }
        cell_fall (delay_3x3) {
          values ("6.3760, 6.8430, 7.7260", "6.3231, 6.9036, 7.9588", "4.4699, 5.2291, 6.6077");
        }
        fall_transition (delay_3x3) {
          values ("2.9083, 3.5924, 5.4362", "4.8622, 5.3327, 6.3548", "7.8711, 8.4004, 9.4716");
        }
      }
    }
    pin (VBR0) {
      direction : input;
      capacitance : 8.277;
    }
    pin (D1) {
      direction : input;
      complementary_pin : "D_N1";
      input_voltage : ecl_in_2p835_3p135;
      capacitance : 10.21;
      rise_capacitance : 11.66;
      fall_capacitance : 8.756;
      timing () {
        related_pin : "CLK1";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("-1.8750, -1.2500, 0.0000", "-3.1250, -1.8750, -1.2500", "-4.3750, -3.1250, -1.2500");
        }
        fall_constraint (constraint_3x3) {
          values ("-1.8750, -2.5000, -3.1250", "-3.1250, -3.1250, -3.7500", "-5.6250, -4.3750, -3.7500");
        }
      }
      timing () {
        related_pin : "CLK1";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("1.8750, 1.2500, 0.6250", "3.1250, 2.5000, 1.2500", "5.0000, 3.1250, 1.8750");
        }
        fall_constraint (constraint_3x3) {
          values ("2.5000, 3.1250, 3.7500", "3.7500, 3.7500, 4.3750", "5.6250, 5.0000, 4.3750");
        }
      }
    }
    pin (D_N1) {
      direction : input;
      input_voltage : ecl_in_2p835_3p135;
      capacitance : 10.07;
      rise_capacitance : 11.5;
      fall_capacitance : 8.638;
    }
    pin (CLK1) {
      direction : input;
      clock : true;
      complementary_pin : "CLK_N1";
      input_voltage : ecl_in_1p935_2p235;
      capacitance : 18.51;
      rise_capacitance : 18.76;
      fall_capacitance : 18.25;
    }
    pin (CLK_N1) {
      direction : input;
      input_voltage : ecl_in_1p935_2p235;
      capacitance : 19.15;
      rise_capacitance : 19.63;
      fall_capacitance : 18.68;
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      output_voltage : ecl_out_2p935_3p035;
      max_capacitance : 20;
      timing () {
        related_pin : "D1";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("3.7413, 4.2575, 5.2087", "4.6115, 5.2216, 6.3665", "5.2681, 5.9259, 7.2067");
        }
        rise_transition (delay_3x3) {
          values ("5.8479, 6.3598, 7.6314", "11.3115, 11.6141, 12.4026", "20.4711, 20.6693, 21.1531");
        }
        cell_fall (delay_3x3) {
          values ("3.3070, 3.7878, 4.6323", "3.4283, 4.0421, 5.1914", "3.0148, 3.6679, 4.9435");
        }
        fall_transition (delay_3x3) {
          values ("4.0628, 4.5332, 5.9625", "10.4109, 10.6493, 11.2759", "19.8571, 20.0195, 20.4082");
        }
      }
      timing () {
        related_pin : "CLK1";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("5.1425, 5.7038, 6.7610", "4.8323, 5.3707, 6.3827", "3.2951, 3.9339, 5.1258");
        }
        rise_transition (delay_3x3) {
          values ("6.8434, 7.2955, 8.4395", "8.8080, 9.2555, 10.3162", "11.5511, 11.9989, 12.9205");
        }
        cell_fall (delay_3x3) {
          values ("6.3614, 6.8219, 7.6936", "6.3405, 6.9204, 7.9689", "4.5858, 5.3317, 6.6885");
        }
        fall_transition (delay_3x3) {
          values ("2.9532, 3.6036, 5.3669", "4.9340, 5.4117, 6.4038", "7.9700, 8.4969, 9.5257");
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (power_3x3) {
          values ("-0.3353, -0.3410, -0.3422", "-0.2411, -0.2506, -0.2596", "-0.1095, -0.1152, -0.1136");
        }
        fall_power (power_3x3) {
          values ("0.3042, 0.3014, 0.2987", "0.3969, 0.3947, 0.3866", "0.5456, 0.5387, 0.5402");
        }
      }
      internal_power () {
        related_pin : "CLK1";
        rise_power (power_3x3) {
          values ("-9.6078, -9.6066, -9.6247", "-9.6766, -9.7155, -9.7601", "-9.6728, -9.6766, -9.6935");
        }
        fall_power (power_3x3) {
          values ("-9.4938, -9.4913, -9.5034", "-9.6656, -9.7098, -9.7506", "-9.8074, -9.8056, -9.8272");
        }
      }
    }
    pin (Q_N1) {
      direction : output;
      function : "IQN1";
      output_voltage : ecl_out_2p935_3p035;
      max_capacitance : 20;
      timing () {
        related_pin : "D1";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("3.3531, 3.8767, 4.8372", "3.4910, 4.0946, 5.2364", "3.0566, 3.7078, 4.9770");
        }
        rise_transition (delay_3x3) {
          values ("5.7993, 6.3058, 7.5788", "11.4017, 11.6764, 12.4126", "20.5394, 20.7152, 21.1817");
        }
        cell_fall (delay_3x3) {
          values ("3.6282, 4.1082, 4.9483", "4.4950, 5.0991, 6.2405", "5.1708, 5.8187, 7.0855");
        }
        fall_transition (delay_3x3) {
          values ("4.0569, 4.5959, 6.1885", "10.3636, 10.6216, 11.1918", "19.7928, 19.9642, 20.3237");
        }
      }
      timing () {
        related_pin : "CLK1";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("5.1494, 5.6936, 6.7231", "4.8498, 5.3873, 6.3932", "3.3525, 3.9864, 5.1755");
        }
        rise_transition (delay_3x3) {
          values ("6.7260, 7.1910, 8.3397", "8.7738, 9.2120, 10.2222", "11.5444, 11.9959, 12.9197");
        }
        cell_fall (delay_3x3) {
          values ("6.3435, 6.8010, 7.6683", "6.3039, 6.8721, 7.9112", "4.5066, 5.2497, 6.5985");
        }
        fall_transition (delay_3x3) {
          values ("2.9017, 3.5652, 5.3844", "4.8836, 5.3474, 6.3420", "7.9331, 8.4666, 9.4914");
        }
      }
    }
    pin (VBR1) {
      direction : input;
      capacitance : 8.249;
    }
  }
  cell (ph_ecl_latch_hlo) {
    area : 1542.2400;
    cell_leakage_power : 13649453.0;
    leakage_power () {
      when : "D & !D_N & CLK & !CLK_N";
      value : 13621982.6;
    }
    leakage_power () {
      when : "D & !D_N & !CLK & CLK_N";
      value : 13677033.1;
    }
    leakage_power () {
      when : "!D & D_N & CLK & !CLK_N";
      value : 13621857.2;
    }
    leakage_power () {
      when : "!D & D_N & !CLK & CLK_N";
      value : 13676939.1;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      complementary_pin : "D_N";
      input_voltage : ecl_in_2p985_3p135;
      capacitance : 11.78;
      rise_capacitance : 15.19;
      fall_capacitance : 8.368;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("-2.5000, -2.5000, -1.8750", "-3.7500, -3.7500, -2.5000", "-7.5000, -5.6250, -4.3750");
        }
        fall_constraint (constraint_3x3) {
          values ("-3.1250, -3.7500, -5.6250", "-4.3750, -5.0000, -6.2500", "-8.7500, -8.1250, -8.1250");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("2.5000, 2.5000, 1.8750", "4.3750, 3.7500, 3.1250", "8.1250, 6.2500, 4.3750");
        }
        fall_constraint (constraint_3x3) {
          values ("3.7500, 4.3750, 5.6250", "5.0000, 5.6250, 6.8750", "9.3750, 8.7500, 8.7500");
        }
      }
    }
    pin (D_N) {
      direction : input;
      input_voltage : ecl_in_2p985_3p135;
      capacitance : 11.69;
      rise_capacitance : 15.13;
      fall_capacitance : 8.261;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      complementary_pin : "CLK_N";
      input_voltage : ecl_in_1p935_2p235;
      capacitance : 26.95;
      rise_capacitance : 27.29;
      fall_capacitance : 26.61;
    }
    pin (CLK_N) {
      direction : input;
      input_voltage : ecl_in_1p935_2p235;
      capacitance : 27.46;
      rise_capacitance : 27.94;
      fall_capacitance : 26.98;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      output_voltage : ecl_out_3p035_3p085;
      max_capacitance : 20;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("3.9950, 4.5302, 5.5296", "4.5168, 5.1789, 6.4425", "4.7960, 5.4761, 6.8246");
        }
        rise_transition (delay_3x3) {
          values ("6.3005, 6.8645, 8.2247", "14.6059, 14.7428, 15.1721", "28.2149, 28.2769, 28.4757");
        }
        cell_fall (delay_3x3) {
          values ("3.7748, 4.3041, 5.2657", "3.9825, 4.6413, 5.9087", "3.7684, 4.4471, 5.7955");
        }
        fall_transition (delay_3x3) {
          values ("5.9394, 6.5395, 7.9896", "14.3980, 14.5345, 14.9442", "28.0433, 28.0922, 28.2947");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("8.5097, 8.8534, 9.5561", "4.3841, 5.0343, 6.2732", "0.9085, 1.5638, 2.7568");
        }
        rise_transition (delay_3x3) {
          values ("9.6085, 10.0420, 11.1759", "11.3216, 12.1634, 13.5818", "9.5804, 9.8918, 10.6286");
        }
        cell_fall (delay_3x3) {
          values ("5.6054, 6.0173, 6.8029", "5.3193, 5.8951, 6.9472", "2.9228, 3.6861, 5.0741");
        }
        fall_transition (delay_3x3) {
          values ("2.6228, 3.2293, 5.0165", "4.7683, 5.3025, 6.4111", "7.8893, 8.4833, 9.7001");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_3x3) {
          values ("0.0506, 0.0488, 0.0485", "0.1215, 0.1187, 0.1164", "0.2197, 0.2199, 0.2205");
        }
        fall_power (power_3x3) {
          values ("-0.0135, -0.0154, -0.0188", "0.0553, 0.0525, 0.0486", "0.1547, 0.1541, 0.1530");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          values ("-13.2396, -13.2438, -13.2274", "-13.2358, -13.2721, -13.3150", "-13.3503, -13.3496, -13.3585");
        }
        fall_power (power_3x3) {
          values ("-13.2964, -13.2967, -13.2740", "-13.3717, -13.4006, -13.4479", "-13.5790, -13.5854, -13.5977");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      output_voltage : ecl_out_3p035_3p085;
      max_capacitance : 20;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("3.8314, 4.3784, 5.3816", "4.0253, 4.6898, 5.9670", "3.8135, 4.4962, 5.8525");
        }
        rise_transition (delay_3x3) {
          values ("6.3319, 6.8876, 8.2169", "14.6788, 14.8216, 15.2566", "28.2477, 28.3066, 28.5256");
        }
        cell_fall (delay_3x3) {
          values ("3.9182, 4.4394, 5.4129", "4.4563, 5.1135, 6.3692", "4.7336, 5.4095, 6.7505");
        }
        fall_transition (delay_3x3) {
          values ("5.9318, 6.5773, 8.0364", "14.3296, 14.4678, 14.8747", "28.0084, 28.0664, 28.2482");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("8.2236, 8.5864, 9.3225", "4.5531, 5.1864, 6.3966", "1.2614, 1.9190, 3.1175");
        }
        rise_transition (delay_3x3) {
          values ("9.0427, 9.4526, 10.5356", "10.0126, 10.8187, 12.4051", "9.2888, 9.6276, 10.4516");
        }
        cell_fall (delay_3x3) {
          values ("5.5563, 5.9625, 6.7380", "5.2407, 5.8132, 6.8630", "2.7881, 3.5557, 4.9477");
        }
        fall_transition (delay_3x3) {
          values ("2.5477, 3.1515, 5.0109", "4.7459, 5.2822, 6.4127", "7.8703, 8.4894, 9.7028");
        }
      }
    }
    pin (VBR) {
      direction : input;
      capacitance : 8.268;
    }
    pin (IL) {
      direction : input;
      capacitance : 1.124;
    }
  }
}

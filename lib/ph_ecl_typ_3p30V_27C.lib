/* ph_ecl_typ_3p30V_27C: written by characterize/characterize.py from ngspice runs on the extracted netlists */
library (ph_ecl_typ_3p30V_27C) {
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
  nom_voltage : 3.3;
  nom_temperature : 27;
  operating_conditions (typ_3p30V_27C) {
    process : 1;
    voltage : 3.3;
    temperature : 27;
  }
  default_operating_conditions : typ_3p30V_27C;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VCC, 3.3);
  voltage_map (VEE, 0);
  input_voltage (ecl_in_3p000_3p300) {
    vil : 3.0000;
    vih : 3.3000;
    vimin : 0;
    vimax : 3.3;
  }
  input_voltage (ecl_in_2p100_2p400) {
    vil : 2.1000;
    vih : 2.4000;
    vimin : 0;
    vimax : 3.3;
  }
  input_voltage (ecl_in_3p150_3p300) {
    vil : 3.1500;
    vih : 3.3000;
    vimin : 0;
    vimax : 3.3;
  }
  output_voltage (ecl_out_3p100_3p200) {
    vol : 3.1000;
    voh : 3.2000;
    vomin : 0;
    vomax : 3.3;
  }
  output_voltage (ecl_out_3p200_3p250) {
    vol : 3.2000;
    voh : 3.2500;
    vomin : 0;
    vomax : 3.3;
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
    cell_leakage_power : 9178644.8;
    leakage_power () {
      when : "D & !D_N & CLK & !CLK_N";
      value : 9167532.0;
    }
    leakage_power () {
      when : "D & !D_N & !CLK & CLK_N";
      value : 9189774.0;
    }
    leakage_power () {
      when : "!D & D_N & CLK & !CLK_N";
      value : 9167499.0;
    }
    leakage_power () {
      when : "!D & D_N & !CLK & CLK_N";
      value : 9189774.0;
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
      input_voltage : ecl_in_3p000_3p300;
      capacitance : 8.905;
      rise_capacitance : 10.31;
      fall_capacitance : 7.496;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("-1.8750, -0.6250, 0.0000", "-2.5000, -1.2500, -0.6250", "-3.7500, -1.8750, -0.6250");
        }
        fall_constraint (constraint_3x3) {
          values ("-1.2500, -1.8750, -2.5000", "-2.5000, -1.8750, -2.5000", "-4.3750, -2.5000, -2.5000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("1.8750, 0.6250, 0.0000", "2.5000, 1.2500, 0.6250", "4.3750, 1.8750, 0.6250");
        }
        fall_constraint (constraint_3x3) {
          values ("1.8750, 1.8750, 2.5000", "3.1250, 2.5000, 3.1250", "5.0000, 3.1250, 3.1250");
        }
      }
    }
    pin (D_N) {
      direction : input;
      input_voltage : ecl_in_3p000_3p300;
      capacitance : 8.573;
      rise_capacitance : 9.942;
      fall_capacitance : 7.203;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      complementary_pin : "CLK_N";
      input_voltage : ecl_in_2p100_2p400;
      capacitance : 15.44;
      rise_capacitance : 15.67;
      fall_capacitance : 15.22;
    }
    pin (CLK_N) {
      direction : input;
      input_voltage : ecl_in_2p100_2p400;
      capacitance : 16.08;
      rise_capacitance : 16.63;
      fall_capacitance : 15.53;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      output_voltage : ecl_out_3p100_3p200;
      max_capacitance : 20;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("3.0199, 3.4794, 4.3508", "3.8870, 4.4427, 5.4797", "4.6335, 5.2395, 6.4144");
        }
        rise_transition (delay_3x3) {
          values ("5.2550, 5.6532, 6.7583", "9.4348, 9.7459, 10.5514", "16.9876, 17.1574, 17.6615");
        }
        cell_fall (delay_3x3) {
          values ("2.4875, 2.9300, 3.7109", "2.5151, 3.0760, 4.1196", "1.9875, 2.5908, 3.7616");
        }
        fall_transition (delay_3x3) {
          values ("3.3037, 3.6146, 4.7249", "8.5641, 8.7872, 9.3842", "16.3636, 16.5186, 16.8974");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("3.8720, 4.3739, 5.3298", "3.6655, 4.1363, 5.0139", "2.3758, 2.9487, 4.0129");
        }
        rise_transition (delay_3x3) {
          values ("5.8646, 6.2166, 7.2210", "6.7898, 7.2536, 8.3293", "9.0053, 9.4298, 10.3497");
        }
        cell_fall (delay_3x3) {
          values ("4.7817, 5.1688, 5.8965", "4.7597, 5.2774, 6.2158", "3.3215, 4.0117, 5.2513");
        }
        fall_transition (delay_3x3) {
          values ("2.0871, 2.5966, 4.2223", "3.9225, 4.3850, 5.3597", "6.3937, 6.8930, 7.8498");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_3x3) {
          values ("-0.9035, -0.9141, -0.9092", "-0.8776, -0.8911, -0.9021", "-0.8239, -0.8373, -0.8461");
        }
        fall_power (power_3x3) {
          values ("0.7809, 0.7614, 0.7565", "0.8270, 0.8045, 0.7948", "0.8795, 0.8640, 0.8566");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          values ("-8.0542, -8.0595, -8.0522", "-8.0512, -8.0948, -8.1704", "-8.1739, -8.1816, -8.1834");
        }
        fall_power (power_3x3) {
          values ("-7.1656, -7.1654, -7.1595", "-7.2319, -7.2834, -7.3688", "-7.5219, -7.5255, -7.5294");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      output_voltage : ecl_out_3p100_3p200;
      max_capacitance : 20;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("2.5864, 3.0536, 3.9551", "2.5781, 3.1373, 4.1778", "2.0256, 2.6342, 3.8141");
        }
        rise_transition (delay_3x3) {
          values ("5.1818, 5.6046, 6.7345", "9.4323, 9.7814, 10.5636", "17.0029, 17.1999, 17.6845");
        }
        cell_fall (delay_3x3) {
          values ("2.9041, 3.3538, 4.1458", "3.8221, 4.3873, 5.4435", "4.5941, 5.2060, 6.3916");
        }
        fall_transition (delay_3x3) {
          values ("3.2971, 3.6841, 5.1033", "8.5724, 8.8115, 9.4178", "16.3283, 16.5004, 16.9023");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("3.8779, 4.3775, 5.3300", "3.6675, 4.1440, 5.0326", "2.4449, 3.0219, 4.1034");
        }
        rise_transition (delay_3x3) {
          values ("5.8009, 6.1662, 7.1991", "6.7959, 7.2825, 8.3651", "9.1203, 9.5498, 10.4792");
        }
        cell_fall (delay_3x3) {
          values ("4.8291, 5.2159, 5.9526", "4.7950, 5.3110, 6.2508", "3.2720, 3.9708, 5.2202");
        }
        fall_transition (delay_3x3) {
          values ("2.0801, 2.6127, 4.3088", "3.8493, 4.3371, 5.3508", "6.2249, 6.7231, 7.7492");
        }
      }
    }
    pin (VBR) {
      direction : input;
      capacitance : 6.769;
    }
  }
  cell (ph_ecl_latch_static_pair) {
    area : 2013.9840;
    cell_leakage_power : 18274393.5;
    leakage_power () {
      when : "D0 & !D_N0 & CLK0 & !CLK_N0 & D1 & !D_N1 & CLK1 & !CLK_N1";
      value : 18252300.0;
    }
    leakage_power () {
      when : "D0 & !D_N0 & !CLK0 & CLK_N0 & D1 & !D_N1 & !CLK1 & CLK_N1";
      value : 18296487.0;
    }
    leakage_power () {
      when : "!D0 & D_N0 & CLK0 & !CLK_N0 & !D1 & D_N1 & CLK1 & !CLK_N1";
      value : 18252300.0;
    }
    leakage_power () {
      when : "!D0 & D_N0 & !CLK0 & CLK_N0 & !D1 & D_N1 & !CLK1 & CLK_N1";
      value : 18296487.0;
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
      input_voltage : ecl_in_3p000_3p300;
      capacitance : 8.921;
      rise_capacitance : 10.35;
      fall_capacitance : 7.493;
      timing () {
        related_pin : "CLK0";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("-1.8750, -0.6250, 0.0000", "-2.5000, -1.2500, -0.6250", "-3.7500, -1.8750, -0.6250");
        }
        fall_constraint (constraint_3x3) {
          values ("-1.2500, -1.8750, -2.5000", "-2.5000, -1.8750, -2.5000", "-4.3750, -2.5000, -2.5000");
        }
      }
      timing () {
        related_pin : "CLK0";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("1.8750, 0.6250, 0.0000", "2.5000, 1.2500, 0.6250", "4.3750, 1.8750, 0.6250");
        }
        fall_constraint (constraint_3x3) {
          values ("1.8750, 1.8750, 2.5000", "3.1250, 2.5000, 3.1250", "5.0000, 3.1250, 3.1250");
        }
      }
    }
    pin (D_N0) {
      direction : input;
      input_voltage : ecl_in_3p000_3p300;
      capacitance : 8.592;
      rise_capacitance : 9.979;
      fall_capacitance : 7.205;
    }
    pin (CLK0) {
      direction : input;
      clock : true;
      complementary_pin : "CLK_N0";
      input_voltage : ecl_in_2p100_2p400;
      capacitance : 15.44;
      rise_capacitance : 15.67;
      fall_capacitance : 15.21;
    }
    pin (CLK_N0) {
      direction : input;
      input_voltage : ecl_in_2p100_2p400;
      capacitance : 16.09;
      rise_capacitance : 16.64;
      fall_capacitance : 15.54;
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      output_voltage : ecl_out_3p100_3p200;
      max_capacitance : 20;
      timing () {
        related_pin : "D0";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("3.0172, 3.4846, 4.3728", "3.8878, 4.4511, 5.5048", "4.6276, 5.2449, 6.4407");
        }
        rise_transition (delay_3x3) {
          values ("5.2833, 5.6877, 6.7796", "9.4285, 9.7497, 10.5732", "16.9795, 17.1558, 17.6752");
        }
        cell_fall (delay_3x3) {
          values ("2.4946, 2.9434, 3.7350", "2.5244, 3.0951, 4.1575", "2.0016, 2.6162, 3.8082");
        }
        fall_transition (delay_3x3) {
          values ("3.2902, 3.6059, 4.7404", "8.5423, 8.7538, 9.3672", "16.3319, 16.4924, 16.8797");
        }
      }
      timing () {
        related_pin : "CLK0";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("3.8413, 4.3517, 5.3265", "3.6228, 4.1002, 4.9808", "2.3177, 2.9004, 3.9813");
        }
        rise_transition (delay_3x3) {
          values ("5.8943, 6.2341, 7.2225", "6.7543, 7.2466, 8.3370", "9.0182, 9.4413, 10.3798");
        }
        cell_fall (delay_3x3) {
          values ("4.7967, 5.1879, 5.9297", "4.7883, 5.3128, 6.2586", "3.3257, 4.0294, 5.2840");
        }
        fall_transition (delay_3x3) {
          values ("2.0708, 2.5948, 4.2650", "3.9058, 4.3726, 5.3675", "6.3572, 6.8548, 7.8360");
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (power_3x3) {
          values ("-0.9495, -0.9577, -0.9494", "-0.9230, -0.9366, -0.9466", "-0.8690, -0.8825, -0.8902");
        }
        fall_power (power_3x3) {
          values ("0.8239, 0.7979, 0.8027", "0.8703, 0.8489, 0.8389", "0.9232, 0.9076, 0.8983");
        }
      }
      internal_power () {
        related_pin : "CLK0";
        rise_power (power_3x3) {
          values ("-8.0632, -8.0596, -8.0528", "-8.0595, -8.1040, -8.1845", "-8.1904, -8.1919, -8.1898");
        }
        fall_power (power_3x3) {
          values ("-7.0712, -7.0723, -7.0639", "-7.1450, -7.2009, -7.2844", "-7.4332, -7.4410, -7.4460");
        }
      }
    }
    pin (Q_N0) {
      direction : output;
      function : "IQN0";
      output_voltage : ecl_out_3p100_3p200;
      max_capacitance : 20;
      timing () {
        related_pin : "D0";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("2.5888, 3.0640, 3.9838", "2.5881, 3.1573, 4.2158", "2.0412, 2.6612, 3.8615");
        }
        rise_transition (delay_3x3) {
          values ("5.2155, 5.6408, 6.7646", "9.4029, 9.7841, 10.5832", "16.9988, 17.1997, 17.6749");
        }
        cell_fall (delay_3x3) {
          values ("2.9095, 3.3654, 4.1675", "3.8216, 4.3970, 5.4715", "4.5885, 5.2117, 6.4182");
        }
        fall_transition (delay_3x3) {
          values ("3.2827, 3.6795, 5.1233", "8.5359, 8.7798, 9.4101", "16.2973, 16.4726, 16.8868");
        }
      }
      timing () {
        related_pin : "CLK0";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("3.8501, 4.3584, 5.3294", "3.6254, 4.1070, 5.0059", "2.3922, 2.9798, 4.0718");
        }
        rise_transition (delay_3x3) {
          values ("5.8212, 6.1785, 7.1981", "6.7490, 7.2439, 8.3626", "9.1248, 9.5801, 10.5156");
        }
        cell_fall (delay_3x3) {
          values ("4.8441, 5.2360, 5.9859", "4.8215, 5.3472, 6.2955", "3.2801, 3.9866, 5.2557");
        }
        fall_transition (delay_3x3) {
          values ("2.0706, 2.6193, 4.3713", "3.8299, 4.3292, 5.3566", "6.1909, 6.7066, 7.7287");
        }
      }
    }
    pin (VBR0) {
      direction : input;
      capacitance : 6.77;
    }
    pin (D1) {
      direction : input;
      complementary_pin : "D_N1";
      input_voltage : ecl_in_3p000_3p300;
      capacitance : 8.86;
      rise_capacitance : 10.28;
      fall_capacitance : 7.444;
      timing () {
        related_pin : "CLK1";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("-1.8750, -0.6250, 0.0000", "-2.5000, -1.2500, -0.6250", "-3.7500, -1.8750, -0.6250");
        }
        fall_constraint (constraint_3x3) {
          values ("-1.8750, -1.8750, -2.5000", "-2.5000, -2.5000, -3.1250", "-4.3750, -3.1250, -2.5000");
        }
      }
      timing () {
        related_pin : "CLK1";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("1.8750, 0.6250, 0.0000", "2.5000, 1.2500, 0.6250", "3.7500, 1.8750, 0.0000");
        }
        fall_constraint (constraint_3x3) {
          values ("2.5000, 2.5000, 3.1250", "3.1250, 3.1250, 3.1250", "5.0000, 3.1250, 3.1250");
        }
      }
    }
    pin (D_N1) {
      direction : input;
      input_voltage : ecl_in_3p000_3p300;
      capacitance : 8.572;
      rise_capacitance : 9.952;
      fall_capacitance : 7.193;
    }
    pin (CLK1) {
      direction : input;
      clock : true;
      complementary_pin : "CLK_N1";
      input_voltage : ecl_in_2p100_2p400;
      capacitance : 15.41;
      rise_capacitance : 15.63;
      fall_capacitance : 15.18;
    }
    pin (CLK_N1) {
      direction : input;
      input_voltage : ecl_in_2p100_2p400;
      capacitance : 16.05;
      rise_capacitance : 16.6;
      fall_capacitance : 15.5;
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      output_voltage : ecl_out_3p100_3p200;
      max_capacitance : 20;
      timing () {
        related_pin : "D1";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("3.0216, 3.4846, 4.3630", "3.8880, 4.4477, 5.4910", "4.6300, 5.2414, 6.4258");
        }
        rise_transition (delay_3x3) {
          values ("5.2636, 5.6658, 6.7858", "9.4079, 9.7245, 10.5446", "16.9147, 17.0896, 17.6018");
        }
        cell_fall (delay_3x3) {
          values ("2.4939, 2.9390, 3.7233", "2.5290, 3.0957, 4.1461", "2.0091, 2.6182, 3.7983");
        }
        fall_transition (delay_3x3) {
          values ("3.2922, 3.6086, 4.7318", "8.5222, 8.7438, 9.3582", "16.2821, 16.4398, 16.8246");
        }
      }
      timing () {
        related_pin : "CLK1";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("3.8918, 4.3975, 5.3583", "3.6904, 4.1627, 5.0485", "2.4126, 2.9880, 4.0635");
        }
        rise_transition (delay_3x3) {
          values ("5.8654, 6.2307, 7.2409", "6.7821, 7.2526, 8.3501", "9.0330, 9.4456, 10.3919");
        }
        cell_fall (delay_3x3) {
          values ("4.7873, 5.1751, 5.9079", "4.7774, 5.2978, 6.2411", "3.3329, 4.0302, 5.2767");
        }
        fall_transition (delay_3x3) {
          values ("2.0943, 2.6058, 4.2989", "3.9069, 4.3899, 5.3657", "6.3155, 6.8243, 7.7976");
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (power_3x3) {
          values ("-0.6863, -0.6983, -0.6950", "-0.6570, -0.6720, -0.6840", "-0.6057, -0.6189, -0.6275");
        }
        fall_power (power_3x3) {
          values ("0.5596, 0.5445, 0.5427", "0.5983, 0.5854, 0.5746", "0.6583, 0.6427, 0.6326");
        }
      }
      internal_power () {
        related_pin : "CLK1";
        rise_power (power_3x3) {
          values ("-7.6987, -7.6956, -7.6973", "-7.6885, -7.7349, -7.8147", "-7.8171, -7.8223, -7.8282");
        }
        fall_power (power_3x3) {
          values ("-7.1694, -7.1727, -7.1640", "-7.2433, -7.2927, -7.3771", "-7.5261, -7.5279, -7.5321");
        }
      }
    }
    pin (Q_N1) {
      direction : output;
      function : "IQN1";
      output_voltage : ecl_out_3p100_3p200;
      max_capacitance : 20;
      timing () {
        related_pin : "D1";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("2.5761, 3.0413, 3.9340", "2.5719, 3.1278, 4.1585", "2.0272, 2.6303, 3.8000");
        }
        rise_transition (delay_3x3) {
          values ("5.1837, 5.6003, 6.7101", "9.3799, 9.7073, 10.5167", "16.9298, 17.1202, 17.5744");
        }
        cell_fall (delay_3x3) {
          values ("2.8891, 3.3355, 4.1216", "3.8033, 4.3640, 5.4115", "4.5702, 5.1765, 6.3520");
        }
        fall_transition (delay_3x3) {
          values ("3.2740, 3.6486, 5.0369", "8.5301, 8.7635, 9.3661", "16.2414, 16.4156, 16.8086");
        }
      }
      timing () {
        related_pin : "CLK1";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("3.8759, 4.3702, 5.3156", "3.6668, 4.1371, 5.0197", "2.4355, 3.0111, 4.0810");
        }
        rise_transition (delay_3x3) {
          values ("5.7985, 6.1575, 7.1762", "6.7726, 7.2320, 8.3169", "9.0775, 9.4935, 10.4149");
        }
        cell_fall (delay_3x3) {
          values ("4.8160, 5.2010, 5.9327", "4.8048, 5.3177, 6.2479", "3.3081, 4.0042, 5.2454");
        }
        fall_transition (delay_3x3) {
          values ("2.0667, 2.5964, 4.2935", "3.8407, 4.3271, 5.3397", "6.2599, 6.7435, 7.7607");
        }
      }
    }
    pin (VBR1) {
      direction : input;
      capacitance : 6.752;
    }
  }
  cell (ph_ecl_latch_hlo) {
    area : 1542.2400;
    cell_leakage_power : 14505546.0;
    leakage_power () {
      when : "D & !D_N & CLK & !CLK_N";
      value : 14495349.0;
    }
    leakage_power () {
      when : "D & !D_N & !CLK & CLK_N";
      value : 14515842.0;
    }
    leakage_power () {
      when : "!D & D_N & CLK & !CLK_N";
      value : 14495217.0;
    }
    leakage_power () {
      when : "!D & D_N & !CLK & CLK_N";
      value : 14515776.0;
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
      input_voltage : ecl_in_3p150_3p300;
      capacitance : 10.89;
      rise_capacitance : 14.09;
      fall_capacitance : 7.696;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("-1.8750, -1.2500, 0.0000", "-3.1250, -2.5000, -0.6250", "-5.0000, -3.1250, -1.8750");
        }
        fall_constraint (constraint_3x3) {
          values ("-1.8750, -3.1250, -4.3750", "-3.1250, -3.7500, -5.0000", "-6.2500, -5.6250, -5.6250");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("1.8750, 0.6250, -0.6250", "3.1250, 1.8750, 0.6250", "5.6250, 3.1250, 1.2500");
        }
        fall_constraint (constraint_3x3) {
          values ("2.5000, 3.7500, 5.0000", "3.7500, 4.3750, 5.6250", "6.8750, 5.6250, 6.2500");
        }
      }
    }
    pin (D_N) {
      direction : input;
      input_voltage : ecl_in_3p150_3p300;
      capacitance : 10.53;
      rise_capacitance : 13.84;
      fall_capacitance : 7.23;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      complementary_pin : "CLK_N";
      input_voltage : ecl_in_2p100_2p400;
      capacitance : 22.44;
      rise_capacitance : 22.76;
      fall_capacitance : 22.13;
    }
    pin (CLK_N) {
      direction : input;
      input_voltage : ecl_in_2p100_2p400;
      capacitance : 22.94;
      rise_capacitance : 23.67;
      fall_capacitance : 22.22;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      output_voltage : ecl_out_3p200_3p250;
      max_capacitance : 20;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("3.2926, 3.8090, 4.7359", "3.8792, 4.4949, 5.6743", "4.4098, 5.0408, 6.2901");
        }
        rise_transition (delay_3x3) {
          values ("5.8049, 6.2582, 7.4181", "13.9938, 14.1228, 14.5212", "26.9799, 27.0390, 27.2444");
        }
        cell_fall (delay_3x3) {
          values ("2.9042, 3.4187, 4.3372", "2.8533, 3.4730, 4.6692", "2.3831, 3.0160, 4.2741");
        }
        fall_transition (delay_3x3) {
          values ("5.1085, 5.6137, 6.9349", "13.5396, 13.6646, 14.0707", "26.5348, 26.5855, 26.7881");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("6.4893, 6.8065, 7.4566", "3.6315, 4.1601, 5.1985", "1.2086, 1.7782, 2.8182");
        }
        rise_transition (delay_3x3) {
          values ("7.2731, 7.6895, 8.7872", "7.4918, 8.1982, 9.7178", "7.2501, 7.6510, 8.5337");
        }
        cell_fall (delay_3x3) {
          values ("4.2978, 4.6581, 5.3446", "4.0850, 4.6094, 5.5675", "2.2900, 2.9981, 4.2630");
        }
        fall_transition (delay_3x3) {
          values ("2.0317, 2.5105, 4.1039", "3.8483, 4.3573, 5.4251", "6.2668, 6.8401, 7.9827");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_3x3) {
          values ("-0.2366, -0.2390, -0.2363", "-0.2036, -0.2069, -0.2106", "-0.1564, -0.1558, -0.1526");
        }
        fall_power (power_3x3) {
          values ("0.2078, 0.2088, 0.2121", "0.2414, 0.2390, 0.2392", "0.2951, 0.2962, 0.2997");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          values ("-11.7083, -11.7072, -11.6736", "-11.6824, -11.6948, -11.7457", "-11.8733, -11.8732, -11.8618");
        }
        fall_power (power_3x3) {
          values ("-11.3533, -11.3503, -11.3102", "-11.4070, -11.4242, -11.4768", "-11.7254, -11.7153, -11.7178");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      output_voltage : ecl_out_3p200_3p250;
      max_capacitance : 20;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("2.9932, 3.5206, 4.4672", "2.8979, 3.5191, 4.7169", "2.4201, 3.0539, 4.3133");
        }
        rise_transition (delay_3x3) {
          values ("5.7631, 6.2237, 7.3855", "14.0207, 14.1670, 14.5698", "26.9361, 27.0085, 27.2107");
        }
        cell_fall (delay_3x3) {
          values ("3.2187, 3.7298, 4.6362", "3.8485, 4.4646, 5.6443", "4.3866, 5.0172, 6.2656");
        }
        fall_transition (delay_3x3) {
          values ("5.1665, 5.7289, 7.0518", "13.5391, 13.6829, 14.0353", "26.5710, 26.6319, 26.8178");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("6.1379, 6.4885, 7.1892", "3.7667, 4.3016, 5.3163", "1.5428, 2.1272, 3.1868");
        }
        rise_transition (delay_3x3) {
          values ("6.6797, 7.0678, 8.1347", "6.8118, 7.4794, 8.8666", "7.2817, 7.7145, 8.6983");
        }
        cell_fall (delay_3x3) {
          values ("4.2800, 4.6358, 5.3202", "4.0293, 4.5520, 5.5093", "2.1487, 2.8524, 4.1138");
        }
        fall_transition (delay_3x3) {
          values ("1.9864, 2.4921, 4.2314", "3.7886, 4.3204, 5.4476", "6.1139, 6.7133, 7.8934");
        }
      }
    }
    pin (VBR) {
      direction : input;
      capacitance : 6.75;
    }
    pin (IL) {
      direction : input;
      capacitance : 3.883;
    }
  }
}

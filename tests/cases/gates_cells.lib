library (gates_case) {
  capacitive_load_unit (1,pf);
  wire_load ("small") {
    area : 0.1;
    capacitance : 0.0001;
    fanout_length (1, 10);
    fanout_length (5, 50);
    resistance : 0.001;
    slope : 20;
  }
  wire_load ("large") {
    area : 0.1;
    capacitance : 0.0002;
    fanout_length (1, 20);
    fanout_length (5, 100);
    resistance : 0.001;
    slope : 30;
  }
  wire_load_selection ("routing") {
    wire_load_from_area (0, 100, small);
    wire_load_from_area (100, 1000, large);
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.0031;
    }
  }
  cell (sg13g2_and2_1) {
    area : 9.072;
    pin (X) {
      direction : "output";
      function : "(A&B)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      min_capacitance : 0.001;
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0026;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0013;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0047;
    }
  }
}

/* pins.lib: a Liberty case for the pin checks of tests/energy.test, with
   the rise capacitance of t_and1's CLK and A in pF */
library (pins) {
    capacitive_load_unit (1.0, "pf");
    cell (t_and1) {
        pin ("CLK") {
            direction : "input";
            rise_capacitance : 0.0025;
        }
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.001;
        }
    }
}

/* ==========================================================================
   one_flop.lib  Test library of one clear flop
   ========================================================================== */

/* A small test library written for the mapping tests. It holds test_dfrtp,
   one rising-edge flop with active-low clear, with pins and an ff group but
   no timing. */
library (one_flop) {
    delay_model          : table_lookup;
    time_unit            : "1ns";
    voltage_unit         : "1V";
    current_unit         : "1mA";
    capacitive_load_unit (1, pf);
    nom_process          : 1;
    nom_voltage          : 1.80;
    nom_temperature      : 25;

    cell (test_dfrtp) {
        area : 20.0;
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "D";
            clear      : "!RESET_B";
        }
        pin (CLK) {
            direction   : input;
            clock       : true;
            capacitance : 0.002;
        }
        pin (D) {
            direction   : input;
            capacitance : 0.002;
        }
        pin (RESET_B) {
            direction   : input;
            capacitance : 0.002;
        }
        pin (Q) {
            direction : output;
            function  : "IQ";
        }
    }
}

/* ==========================================================================
   scan_flop.lib  Test library of a scan flop beside plain ones
   ========================================================================== */

/* Written by hand for the mapping tests, with pins and state groups only.
   It holds no area, capacitance or timing, so Yosys ranks the flops by
   their pin count alone. */
library (scan_flop) {
    delay_model  : table_lookup;
    time_unit    : "1ns";
    voltage_unit : "1V";

    /* Clear flop */
    cell (test_dfrtp) {
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "D";
            clear      : "!RESET_B";
        }
        pin (CLK) {
            direction : input;
            clock     : true;
        }
        pin (D) {
            direction : input;
        }
        pin (RESET_B) {
            direction : input;
        }
        pin (Q) {
            direction : output;
            function  : "IQ";
        }
    }

    /* Clear flop with both outputs */
    cell (test_dfrbp) {
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "D";
            clear      : "!RESET_B";
        }
        pin (CLK) {
            direction : input;
            clock     : true;
        }
        pin (D) {
            direction : input;
        }
        pin (RESET_B) {
            direction : input;
        }
        pin (Q) {
            direction : output;
            function  : "IQ";
        }
        pin (Q_N) {
            direction : output;
            function  : "IQ_N";
        }
    }

    /* Preset flop */
    cell (test_dfstp) {
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "D";
            preset     : "!SET_B";
        }
        pin (CLK) {
            direction : input;
            clock     : true;
        }
        pin (D) {
            direction : input;
        }
        pin (SET_B) {
            direction : input;
        }
        pin (Q) {
            direction : output;
            function  : "IQ";
        }
    }

    /* Scan flop */
    cell (test_sdfxtp) {
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin (CLK) {
            direction : input;
            clock     : true;
        }
        pin (D) {
            direction      : input;
            nextstate_type : data;
        }
        pin (SCD) {
            direction      : input;
            nextstate_type : scan_in;
        }
        pin (SCE) {
            direction      : input;
            nextstate_type : scan_enable;
        }
        pin (Q) {
            direction : output;
            function  : "IQ";
        }
        test_cell () {
            ff (IQ, IQ_N) {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin (CLK) {
                direction : input;
            }
            pin (D) {
                direction : input;
            }
            pin (SCD) {
                direction   : input;
                signal_type : test_scan_in;
            }
            pin (SCE) {
                direction   : input;
                signal_type : test_scan_enable;
            }
            pin (Q) {
                direction   : output;
                function    : "IQ";
                signal_type : test_scan_out;
            }
        }
    }

    /* Latch */
    cell (test_dlxtp) {
        latch (IQ, IQ_N) {
            enable  : "GATE";
            data_in : "D";
        }
        pin (D) {
            direction : input;
        }
        pin (GATE) {
            direction : input;
        }
        pin (Q) {
            direction : output;
            function  : "IQ";
        }
    }
}

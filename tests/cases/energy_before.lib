/* Generated from liberty/sky130A/product/imarga_sky130A_tt_025C_1v80.lib of make characterise at b380421 by
   tests/cases/energy_before.tcl: the power templates and the internal_power groups of sky130_fd_sc_hd__dfrtp_4's
   CLK and Q pins, as that library wrote them before CLK's energy was measured with D different from Q. */
library (energy_before) {
    power_lut_template (energy_sky130_fd_sc_hd__dfrtp_4) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.02306, 0.05318, 0.1226, 0.2828, 0.6522, 1.5");
        index_2 ("0.0005, 0.001474, 0.004346, 0.01281, 0.03777, 0.1114, 0.33");
    }
    power_lut_template (pin_energy_sky130_fd_sc_hd__dfrtp_4) {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.02306, 0.05318, 0.1226, 0.2828, 0.6522, 1.5");
    }
    cell (sky130_fd_sc_hd__dfrtp_4) {
        pin (CLK) {
            internal_power () {
                when : "RESET_B&!D&!Q";
                rise_power (pin_energy_sky130_fd_sc_hd__dfrtp_4) {
                    index_1 ("0.01, 0.02306, 0.05318, 0.1226, 0.2828, 0.6522, 1.5");
                    values ("0.0174662, 0.0173846, 0.0172128, 0.0168547, 0.016482, 0.0164003, 0.016989");
                }
                fall_power (pin_energy_sky130_fd_sc_hd__dfrtp_4) {
                    index_1 ("0.01, 0.02306, 0.05318, 0.1226, 0.2828, 0.6522, 1.5");
                    values ("0.0261047, 0.0259254, 0.0257166, 0.0254564, 0.0251819, 0.0251546, 0.0257658");
                }
            }
            internal_power () {
                when : "RESET_B&D&Q";
                rise_power (pin_energy_sky130_fd_sc_hd__dfrtp_4) {
                    index_1 ("0.01, 0.02306, 0.05318, 0.1226, 0.2828, 0.6522, 1.5");
                    values ("0.016976, 0.0169001, 0.0167281, 0.0163741, 0.016001, 0.0159168, 0.0165066");
                }
                fall_power (pin_energy_sky130_fd_sc_hd__dfrtp_4) {
                    index_1 ("0.01, 0.02306, 0.05318, 0.1226, 0.2828, 0.6522, 1.5");
                    values ("0.0265847, 0.0264342, 0.0262011, 0.0259417, 0.0256709, 0.0256511, 0.0262549");
                }
            }
            internal_power () {
                when : "!RESET_B";
                rise_power (pin_energy_sky130_fd_sc_hd__dfrtp_4) {
                    index_1 ("0.01, 0.02306, 0.05318, 0.1226, 0.2828, 0.6522, 1.5");
                    values ("0.0394619, 0.0392387, 0.0389322, 0.0383422, 0.0376979, 0.0373945, 0.0378663");
                }
                fall_power (pin_energy_sky130_fd_sc_hd__dfrtp_4) {
                    index_1 ("0.01, 0.02306, 0.05318, 0.1226, 0.2828, 0.6522, 1.5");
                    values ("0.0384034, 0.0382835, 0.0380467, 0.0377649, 0.0374019, 0.0372722, 0.0378579");
                }
            }
        }
        pin (Q) {
            internal_power () {
                related_pin : "CLK";
                rise_power (energy_sky130_fd_sc_hd__dfrtp_4) {
                    index_1 ("0.01, 0.02306, 0.05318, 0.1226, 0.2828, 0.6522, 1.5");
                    index_2 ("0.0005, 0.001474, 0.004346, 0.01281, 0.03777, 0.1114, 0.33");
                    values ("0.0357637, 0.0357726, 0.0358298, 0.0360448, 0.0366785, 0.0376963, 0.0387315", \
                            "0.0357443, 0.0357506, 0.0358454, 0.0360369, 0.0367111, 0.0376984, 0.0386398", \
                            "0.0357981, 0.0358057, 0.035857, 0.0360844, 0.0367133, 0.0376321, 0.0387844", \
                            "0.0357378, 0.0357472, 0.035797, 0.0360203, 0.0366424, 0.037567, 0.0388025", \
                            "0.0356639, 0.0356705, 0.0357143, 0.035946, 0.0365751, 0.0375027, 0.0387961", \
                            "0.0355725, 0.0355794, 0.0356312, 0.0358562, 0.0364755, 0.0375141, 0.0387374", \
                            "0.0354697, 0.0354825, 0.0355327, 0.0357557, 0.0363667, 0.0374913, 0.0386072");
                }
                fall_power (energy_sky130_fd_sc_hd__dfrtp_4) {
                    index_1 ("0.01, 0.02306, 0.05318, 0.1226, 0.2828, 0.6522, 1.5");
                    index_2 ("0.0005, 0.001474, 0.004346, 0.01281, 0.03777, 0.1114, 0.33");
                    values ("0.0392156, 0.0390484, 0.0387924, 0.0387588, 0.039456, 0.0406653, 0.0415021", \
                            "0.039179, 0.0390454, 0.0387928, 0.0387574, 0.0394534, 0.040662, 0.0414992", \
                            "0.0392184, 0.0390499, 0.0387938, 0.0387569, 0.039458, 0.0406951, 0.0415055", \
                            "0.0391634, 0.0390006, 0.0387469, 0.0387059, 0.0394075, 0.0406129, 0.0414711", \
                            "0.0392029, 0.0390368, 0.0387784, 0.0387479, 0.0394421, 0.040652, 0.041495", \
                            "0.0392789, 0.0391097, 0.0388545, 0.0388243, 0.0395138, 0.0407254, 0.0415628", \
                            "0.0394022, 0.0392358, 0.0389808, 0.0389433, 0.0396431, 0.0408508, 0.0416901");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power (energy_sky130_fd_sc_hd__dfrtp_4) {
                    index_1 ("0.01, 0.02306, 0.05318, 0.1226, 0.2828, 0.6522, 1.5");
                    index_2 ("0.0005, 0.001474, 0.004346, 0.01281, 0.03777, 0.1114, 0.33");
                    values ("0.0405286, 0.0403462, 0.040064, 0.0399715, 0.040592, 0.0417974, 0.0426587", \
                            "0.0404466, 0.0402728, 0.0399869, 0.039889, 0.0405306, 0.0417184, 0.0425751", \
                            "0.0402699, 0.040118, 0.0398227, 0.0397588, 0.0403952, 0.0415962, 0.0425227", \
                            "0.0401313, 0.0399543, 0.0396739, 0.039564, 0.0401838, 0.0413875, 0.0422813", \
                            "0.0399253, 0.0397493, 0.0394563, 0.0393651, 0.0399526, 0.0410692, 0.0419577", \
                            "0.0399345, 0.0397365, 0.0394008, 0.039162, 0.0394801, 0.0404617, 0.0414855", \
                            "0.0422643, 0.041883, 0.0411079, 0.0401403, 0.0397096, 0.0401553, 0.0411127");
                }
            }
        }
    }
}

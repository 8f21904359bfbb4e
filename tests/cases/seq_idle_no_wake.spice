* Sequencer stand-in for the idle-current script
* 2.64 Mohm from vddl to clk: 0.5 uA at 1.32 V while clk is low, half of it while clk runs.
* Two inverters and a flop on vddl in known states: en low, mode high, the flop clocked by
* en with D high. The outputs follow en and mode through resistors, but ready stays low.

.subckt rld_seq vddl vss clk rst_n en mode vddh_ok bias_en fast park pre ready
rclk vddl clk 2.64meg
xen en_b en vddl vss sg13g2_inv_1
xmode mode_b mode vddl vss sg13g2_inv_1
xflop flop_q en mode rst_n vddl vss sg13g2_dfrbpq_1
rbias_en en bias_en 10k
rfast mode fast 10k
rpark en park 10k
rpre en pre 10k
rready vss ready 10k
.ends rld_seq

.subckt sequencer_drive clk rst_n gin1 gin0 rst tx sel az fb hold gain1 gain0 vdd supply={vdd}

* input bridges at half supply
ain [clk rst_n gin1 gin0] [clk_d rst_n_d gin1_d gin0_d] seq_in
.model seq_in adc_bridge(in_low={supply/2} in_high={supply/2} rise_delay=10p fall_delay=10p)

* row sequencer, din = {clk, rst_n, gain_in[1], gain_in[0]}, dout = {rst, tx, sel, az, fb, hold, gain[1], gain[0]}
* the deck defines seq_logic, because $ROOT is replaced in the deck only
aseq [clk_d rst_n_d gin1_d gin0_d] [rst_d tx_d sel_d az_d fb_d hold_d gain1_d gain0_d] seq_logic

* output bridges and source resistance
aout [rst_d tx_d sel_d az_d fb_d hold_d gain1_d gain0_d] [rst_a tx_a sel_a az_a fb_a hold_a gain1_a gain0_a] seq_out
.model seq_out dac_bridge(out_low=0 out_high={supply} out_undef={supply/2} t_rise=0.3n t_fall=0.3n)
rrst rst_a rst 2k
rtx tx_a tx 2k
rsel sel_a sel 2k
raz az_a az 2k
rfb fb_a fb 2k
rhold hold_a hold 2k
rgain1 gain1_a gain1 2k
rgain0 gain0_a gain0 2k
.ends sequencer_drive

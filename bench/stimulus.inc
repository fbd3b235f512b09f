* crrc4(t) is the shaper pulse, 1 at t = tp. medhold_logic needs make seq, a vdd ramp and rst_n rising at about 3 us.

.param tp=2u
.func crrc4(t) {pwr(max(t,0)/tp,4)*exp(4-4*max(t,0)/tp)}

.subckt medhold_logic vdd vss rst_n pk stop gate reset hold params: test=0 count=0
vtest test_level vss {vdd*test}
xlogic vdd vss rst_n pk stop test_level gate reset hold medhold_logic_test_pin count={count}
.ends

* tester mode from a pin

.subckt medhold_logic_test_pin vdd vss rst_n pk stop test gate reset hold params: count=0

* clock
vclock clock_source vss pulse(0 {vdd} 0 2n 2n 48n 100n)
rclock clock_source clock 1k

* synchroniser input loads
xpk_load pk vss vss vdd vdd pk_buffered sky130_fd_sc_hd__buf_1
xstop_load stop vss vss vdd vdd stop_buffered sky130_fd_sc_hd__buf_1

* hold count bits
vcount15 count15 vss {vdd*(floor(count/32768) - 2*floor(count/65536))}
vcount14 count14 vss {vdd*(floor(count/16384) - 2*floor(count/32768))}
vcount13 count13 vss {vdd*(floor(count/8192) - 2*floor(count/16384))}
vcount12 count12 vss {vdd*(floor(count/4096) - 2*floor(count/8192))}
vcount11 count11 vss {vdd*(floor(count/2048) - 2*floor(count/4096))}
vcount10 count10 vss {vdd*(floor(count/1024) - 2*floor(count/2048))}
vcount9 count9 vss {vdd*(floor(count/512) - 2*floor(count/1024))}
vcount8 count8 vss {vdd*(floor(count/256) - 2*floor(count/512))}
vcount7 count7 vss {vdd*(floor(count/128) - 2*floor(count/256))}
vcount6 count6 vss {vdd*(floor(count/64) - 2*floor(count/128))}
vcount5 count5 vss {vdd*(floor(count/32) - 2*floor(count/64))}
vcount4 count4 vss {vdd*(floor(count/16) - 2*floor(count/32))}
vcount3 count3 vss {vdd*(floor(count/8) - 2*floor(count/16))}
vcount2 count2 vss {vdd*(floor(count/4) - 2*floor(count/8))}
vcount1 count1 vss {vdd*(floor(count/2) - 2*floor(count/4))}
vcount0 count0 vss {vdd*(floor(count/1) - 2*floor(count/2))}

* bridges and sequencer
* one threshold, because the bridge gives x between in_low and in_high and Icarus takes 0-x-1 as two rising edges
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/medhold_seq_cosim.vvp"] delay=500p

ainputs [clock rst_n pk_buffered stop_buffered test count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0]
+ [d_clock d_rst_n d_pk d_stop d_test d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] logic_in

* vector order is clk, rst_n, pk, stop, test, count[15:0] in and gate, reset, hold out, most significant bit first
asequencer [d_clock d_rst_n d_pk d_stop d_test d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [d_gate d_reset d_hold] sequencer

aoutputs [d_gate d_reset d_hold] [gate_drive reset_drive hold_drive] logic_out

* output drivers
xgate_driver gate_drive vss vss vdd vdd gate sky130_fd_sc_hd__buf_2
xreset_driver reset_drive vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
xhold_driver hold_drive vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
.ends

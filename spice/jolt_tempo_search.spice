* jolt_tempo_search production-trim top level
.subckt jolt_tempo_search vdd vss vccd pin0 pin1 pin2 pin3 pin4 pin5 rst_n start clk clk_1v8
+ code0 code1 code2 code3 code4 code5 ten done fault
xclock vdd vss vccd trim0 trim1 trim2 trim3 trim4 trim5 clk clk_1v8 jolt_tempo
xtrimup vdd vss vccd ten code0 code1 code2 code3 code4 code5 pin0 pin1 pin2 pin3 pin4 pin5
+ trim0 trim1 trim2 trim3 trim4 trim5 tempo_trimup

* SEARCH LOGIC
* tempo_search runs in Icarus with the tester's ref_clk beside it. The testbench defines the three
* models, because the bridges' levels follow vccd and the compiled logic lies in the run's own folder.
asample [rst_n start clk_1v8] [rst_n_d start_d clk_d] tempo_search_in
asearch [rst_n_d start_d clk_d] [fault_d done_d ten_d code5_d code4_d code3_d code2_d
+ code1_d code0_d] null tempo_search
adrive [fault_d done_d ten_d code5_d code4_d code3_d code2_d code1_d code0_d] [fault_o done_o ten_o
+ code5_o code4_o code3_o code2_o code1_o code0_o] tempo_search_out

* Output resistance of a small standard-cell buffer.
rfault fault_o fault 2k
rdone done_o done 2k
rten ten_o ten 2k
rcode0 code0_o code0 2k
rcode1 code1_o code1 2k
rcode2 code2_o code2 2k
rcode3 code3_o code3 2k
rcode4 code4_o code4 2k
rcode5 code5_o code5 2k

* WIRE LOADS
cten ten vss 5f
ccode0 code0 vss 5f
ccode1 code1 vss 5f
ccode2 code2 vss 5f
ccode3 code3 vss 5f
ccode4 code4 vss 5f
ccode5 code5 vss 5f
ctrim0 trim0 vss 10f
ctrim1 trim1 vss 10f
ctrim2 trim2 vss 10f
ctrim3 trim3 vss 10f
ctrim4 trim4 vss 10f
ctrim5 trim5 vss 10f
.ends jolt_tempo_search

* uwb_rx top cell

* Receiver with a supply pin for each block group, for power shares
.subckt uwb_rx_core rfp rfn en clk thp thn sel0 sel1 sel2 sel3 q valid vdd_lna vdd_bias vdd_mix vdd_dyn vss

* Bias and LNA
xbias en vbn vbmix vdd_bias vss lna_bias
xlna rfp rfn lnap lnan vbn en vdd_lna vss lna

* Correlator and decision
xmix lnap lnan tmpl rstb intp intn vbmix vdd_mix vss mixint
xlatch intp intn thp thn lclk q qb valid vdd_dyn vss latch

* Tap select buffers, on the receiver's own supply so that power counts them
xselbuf0 line_sel0 sel0 vdd_dyn vss sg13g2_buf_1
xselbuf1 line_sel1 sel1 vdd_dyn vss sg13g2_buf_1
xselbuf2 line_sel2 sel2 vdd_dyn vss sg13g2_buf_1
xselbuf3 line_sel3 sel3 vdd_dyn vss sg13g2_buf_1

* Template timing
xline clk line_sel0 line_sel1 line_sel2 line_sel3 en tapout vdd_dyn vss dline
xtmpl tapout tmpl done vdd_dyn vss tmplgen
xseq clk done rstb lclk vdd_dyn vss seq
.ends uwb_rx_core

.subckt uwb_rx rfp rfn en clk thp thn sel0 sel1 sel2 sel3 q valid vdd vss
xcore rfp rfn en clk thp thn sel0 sel1 sel2 sel3 q valid vdd vdd vdd vdd vss uwb_rx_core
.ends uwb_rx

# Constraints of acq

set clk_period 100.0
set outputs [get_ports {tap[*] locked}]

# Bit clock through the kit inverter
# clk is the inverted 10 MHz bit clock, whose high phase lasts 44 ns, so clk rises at the bit
# clock's fall and falls 56 ns later, as the bit clock rises for the next bit.
create_clock -name clk -period $clk_period -waveform {0 56} [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rx rst_n}]
# Each output drives one kit sg13g2_buf_1 (2.3 fF) and about 3 fF of wire.
set_load 0.005 $outputs

# Latch output
# The latch changes q only after the bit clock has risen, and at tap 15 at slow it has decided
# by 8.5 ns after that edge, so q arrives between 0 and 10 ns after the fall of clk.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports rx]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports rx]

# Reset release
# The bench releases rst_n at the start of a bit, 6 ns before the bit clock rises, which is
# 50 ns after the rise of clk.
set_input_delay -clock clk -max 50.0 [get_ports rst_n]
set_input_delay -clock clk -min 50.0 [get_ports rst_n]

# Tap and lock outputs
# The select lines must settle before the bit clock rises and launches the next edge into the
# line, 56 ns after the rise of clk. The last 10 ns of that are kept for the kit buffers, the
# select decoder and the four mux levels of the line. The line has been idle since the last
# template, so an output may change right at the rise of clk.
set_output_delay -clock clk -clock_fall -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 -add_delay $outputs

# On-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

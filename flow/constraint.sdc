# Band search constraints, read by the flow and by flow/run.sh's timing runs

# clocks
create_clock -name ref -period 20 [get_ports ref_clk]
create_clock -name div4p -period 1.43 [get_ports div4p]
create_clock -name div4n -period 1.43 [get_ports div4n]

# The reference and the two div4 phases come from separate sources. Data
# crosses only through sync2 or as a count that has stopped before the ref
# domain reads it, and hold clears the counters while their D inputs already
# hold zero, so no crossing needs a timing check.
set_clock_groups -asynchronous -group ref -group div4p -group div4n

# 5 % on cells and nets, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [get_ports {code[*]}]
set_load 0.01 [get_ports {done miss}]

# en clears the reset synchroniser directly, and its release is taken on ref
set_false_path -from [get_ports en]

# auto enters the search through its own synchroniser. Its other path only
# chooses between band and the search's trial code on the band switches.
set_false_path -from [get_ports auto]

# band and target are held still during a search
set_false_path -from [get_ports {band[*] target[*]}]

# done and miss come from ref registers, and the logic that reads them keeps 4 ns
set_output_delay -clock ref -max 4 [get_ports {done miss}]
set_output_delay -clock ref -min 0 [get_ports {done miss}]

# code drives the analog band switches, which have half a ref period to settle
set_output_delay -clock ref -max 10 [get_ports {code[*]}]
set_output_delay -clock ref -min 0 [get_ports {code[*]}]

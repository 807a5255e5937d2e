# gilda_logic constraints, times in ps and loads in fF

# Clocks
# ckw and ck2 leave div2 through equal two-inverter paths from one toggle flop, so ck2 rises at the
# lane's pins when ckw rises at the logic's pins. The serialiser launches d[7:0] on ckw, so ckw is
# the reference of the d window.
create_clock -name ckw -period 500 [get_ports ckw]
create_clock -name pclk -period 5000 [get_ports pclk]

# wclk is ckw divided by four inside the logic, so its paths to ckw are timed as synchronous ones
create_generated_clock -name wclk -source [get_ports ckw] -divide_by 4 -invert \
  [get_pins {ckw_phase*1*DFF*/QN}]

set_clock_groups -asynchronous -group {ckw wclk} -group {pclk}

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

# The kit's Liberty sets no fanout limit, so we set one. The sign-off timing script counts against
# this variable.
set gilda_max_fanout 32
set_max_fanout $gilda_max_fanout [current_design]

# Window of d at the lane: stable from 30 ps before to 20 ps after each ck2 rise. Bench lm21 measured
# at most 16.3 ps of set-up (ss) and -4.2 ps of hold (ff), so both ends keep over 5 ps of margin.
set_output_delay -clock ckw -max 30 [get_ports {d[*]}]
set_output_delay -clock ckw -min -20 [get_ports {d[*]}]

# Host words on wclk
set_input_delay -clock wclk 400 [get_ports {word[*] txidle}]
set_output_delay -clock wclk 400 [get_ports word_taken]
set_output_delay -clock wclk 400 [get_ports {en on_main on_rise on_fall on_dummy td[*] rise[*] fall[*]}]

# APB and calibration on pclk
set_input_delay -clock pclk 1000 [get_ports {presetn psel penable pwrite paddr[*] pwdata[*] cmp_out}]
set_output_delay -clock pclk 1000 [get_ports {prdata[*] pready pslverr pcal[*] ncal[*] cal_*}]

# Power-on reset is retimed on ckw before use
set_false_path -from [get_ports por_n]

# The serialiser loads the word two ckw cycles after the edge that raises wclk
set_multicycle_path -setup 2 -end -from [get_clocks wclk] -to [get_clocks ckw]
set_multicycle_path -hold 1 -end -from [get_clocks wclk] -to [get_clocks ckw]

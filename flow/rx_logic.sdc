# rx_logic timing constraints, read before and again after the clock tree
source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk300 -period 3.334 [get_ports clk300]
# The SoC's APB clock, 100 MHz
create_clock -name pclk -period 10.0 [get_ports pclk]

# clk_word is defined on the one AND gate after the divider, because CTS crashes on a clock
# created on the divider register's own output
set word_gate [get_pins -of_objects [get_nets clk_word] -filter "direction==output"]
create_generated_clock -name clk_word -source [get_ports clk300] -divide_by 4 $word_gate

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.03 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Demux bits, launched on the falling edge of clk300
set demux_bits [get_ports {q[*] qe[*]}]
set demux [at_mean_arrival clk300]
set_input_delay {*}$demux -clock_fall -max 0.6 $demux_bits
set_input_delay {*}$demux -clock_fall -min 0.1 $demux_bits

# APB
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr irq boost[*]}]
set soc [at_mean_arrival pclk]
set_input_delay {*}$soc -max 3.0 $apb_inputs
set_input_delay {*}$soc -min 0.2 $apb_inputs
set_output_delay {*}$soc -max 3.0 $apb_outputs
set_output_delay {*}$soc -min 0.0 $apb_outputs

# Analog controls, from the sequencer (clk_word) or the override registers (pclk)
set controls [get_ports {cal_short frc_en frc_sel cp0[*] cp1[*] cp2[*] cp3[*]
                         cm0[*] cm1[*] cm2[*] cm3[*] ce[*]}]
set sequencer [at_mean_arrival clk_word]
set_output_delay {*}$sequencer -max 4.0 $controls
set_output_delay {*}$sequencer -min 0.0 $controls
set_output_delay {*}$soc -max 4.0 -add_delay $controls
set_output_delay {*}$soc -min 0.0 -add_delay $controls

# A control launched in one domain is judged only against its own domain's output delay
set_false_path -from [get_clocks clk_word] -through $controls -to [get_clocks pclk]
# The same, for the override registers and the sequencer's output delay
set_false_path -from [get_clocks pclk] -through $controls -to [get_clocks clk_word]

# Word register to the word domain. rx_deser loads word and err two clk300 cycles before clk_word
# rises and holds them for two cycles after it, so setup gets two cycles and hold three.
set word_registers [get_cells -regexp {u_deser\.(word|err)\[.*}]
set_multicycle_path -setup -start 2 -from $word_registers -to [get_clocks clk_word]
# Hold counts from the next load, two clk300 cycles after the capturing edge
set_multicycle_path -hold -start 3 -from $word_registers -to [get_clocks clk_word]

# clk_word is stopped while rst300_n is low and first rises two clk300 cycles after its release,
# so the word domain's reset synchroniser has no removal edge near that release
set_false_path -hold -from [get_clocks clk300] -to [get_pins {u_wrst.*/RESET_B}]

# Crossings. The synchronisers get a tight bound and the buses one pclk period, because the
# handshake holds a bus steady for at least two cycles of the slower side.
set synchronisers [get_pins {u_regs.u_*.meta$_DFF_PN0_/D}]
# Parameters, soft reset and the synchroniser inputs from pclk into the word domain
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks pclk] -to [get_clocks clk_word]
# Status snapshot and the synchroniser inputs from the word domain into pclk
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks clk_word] -to [get_clocks pclk]
# Synchroniser inputs, both ways
set_max_delay -ignore_clock_latency 3.0 -to $synchronisers
# Every crossing is resynchronised or held steady, so it has no hold relation
set_false_path -hold -from [get_clocks pclk] -to [get_clocks clk_word]
# The same the other way
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks pclk]

# presetn asserts asynchronously and is released through a reset synchroniser in each domain
set_input_delay {*}$soc 0.0 [get_ports presetn]
# Its bound, across clk300 and pclk alike
set_max_delay 3.0 -from [get_ports presetn]
# Its release is resynchronised, so it has no hold relation
set_false_path -hold -from [get_ports presetn]

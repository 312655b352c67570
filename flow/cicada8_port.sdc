# ------------------------------------------------------------------------------
# cicada8_port.sdc   timing constraints of the port logic
# ------------------------------------------------------------------------------
current_design cicada8_port

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# clk250 is the ring's ph0 at the logic's port, ahead of the logic's clock
# tree, and clocks every register of the logic. The ring and the logic share
# a die, so each Liberty is timed at the fastest ring the logic can command
# during LOCK and RELOCK (DAC code 1023 with every trim at 32) at the sign-off
# corner it stands for: 353.1 MHz at ff_n40C_1v89, 341.5 at tt_25C_1v80 and
# 326.7 at ss_125C_1v71 (ring_dac bench, f_lock_max_mhz, at each corner on
# the extracted ring with 26 and 14 um enable switches). The slow Liberty,
# at 1.60 V, is slower than the logic at any slow corner of the
# specification's supply range. benches/flow.py names the Liberty of each
# timing report in CICADA8_CORNER; the flow's own runs, which repair at the
# slow and fast Liberty together, take the slow corner's period, the only one
# with little slack.
set ring_period_slow    3.061
set ring_period_typical 2.928
set ring_period_fast    2.832

set ring_corner slow
if {[info exists ::env(CICADA8_CORNER)]} {
    set ring_corner $::env(CICADA8_CORNER)
}
if {![info exists ring_period_$ring_corner]} {
    error "cicada8_port.sdc: no ring period for corner $ring_corner"
}
set ring_period [set ring_period_$ring_corner]

create_clock -name clk250 -period $ring_period [get_ports clk250]

# The pll detector's sampler runs on ph2, a quarter period after ph0, and the
# dll detector's on mux output c, at whichever phase the mux selects. The
# reference is 250 MHz and unrelated to the ring until the loop locks.
create_clock -name ph2 -period $ring_period \
    -waveform [list [expr {$ring_period / 4}] [expr {3 * $ring_period / 4}]] [get_ports ph2]
create_clock -name mux_c   -period $ring_period [get_ports mux_c]
create_clock -name ref_clk -period 4.0          [get_ports ref_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# The enables and resets drive hundreds of flops; a fanout bound makes the
# placement's repair build them trees before the clock tree is timed.
set_max_fanout 12 [current_design]

# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------
# Registers whose names after synthesis match any of PATTERNS (anchored
# regular expressions); a pattern that matches none stops the flow. A step
# bank's slice enables (u_slice/load) load on every edge, so they are left
# out; slice_loads returns them.
proc registers {patterns} {
    set cells {}
    foreach pattern $patterns {
        set found 0
        foreach register [all_registers -cells] {
            set name [string map {\\ {}} [get_full_name $register]]
            if {[regexp "^(${pattern})" $name] && ![regexp {u_slice/load} $name]} {
                lappend cells $register
                incr found
            }
        }
        if {$found == 0} {
            error "cicada8_port.sdc: no register matches $pattern"
        }
    }
    return $cells
}

proc slice_loads {} {
    set cells {}
    foreach register [all_registers -cells] {
        if {[regexp {u_slice/load} [string map {\\ {}} [get_full_name $register]]]} {
            lappend cells $register
        }
    }
    if {[llength $cells] == 0} {
        error "cicada8_port.sdc: no step-bank slice enable found"
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
# A kit buffer stands for the detectors' and the bus master's output stages.
# Each output carries about 100 um of wire (15 fF) and a kit flop or gate.
set data_inputs [get_ports {rst_n pll_early pll_late dll_early dll_late bus_addr[*] bus_wdata[*]
                          bus_we bus_re}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.017 [all_outputs]

# ------------------------------------------------------------------------------
# Data to the retimers and codes to the DAC
# ------------------------------------------------------------------------------
# d is captured by the retimer's first bank on the ph0 edge after its launch,
# and p, b and u by the DAC's code register on the same edge. Each leaves a
# flop of its own. The capture flops are kit flops (sky130_fd_sc_hd__dfxtp_1)
# clocked straight from ph0 on spines of about 80 and 180 um. The flop's
# setup is 68 ps at worst (falling d, ss_125C_1v71) and its hold -14 ps at
# worst (falling d, tt_25C_1v80), from the retimer bench at commit 9d394c9.
# The spines put their clock within 20 ps of the logic's clk250 port either
# way. The port clocks each lane's capture bank through a local buffer from
# the phase bus, not drawn yet; its delay and the bus's, up to 0.3 ns, only
# delay the capture, so they are counted on the hold side of d alone.
set flop_setup   0.068
set flop_hold    -0.014
set spine_skew   0.020
set lane_buffer  0.300

set retimer_ports [get_ports {d[*]}]
set dac_ports     [get_ports {dac_p dac_b[*] dac_u[*]}]

set_output_delay -clock clk250 -max [expr {$flop_setup + $spine_skew}] $retimer_ports
set_output_delay -clock clk250 -min [expr {-($flop_hold + $spine_skew + $lane_buffer)}] \
    $retimer_ports
set_output_delay -clock clk250 -max [expr {$flop_setup + $spine_skew}] $dac_ports
set_output_delay -clock clk250 -min [expr {-($flop_hold + $spine_skew)}] $dac_ports

# ------------------------------------------------------------------------------
# Register bus and status pins
# ------------------------------------------------------------------------------
# The bus master is logic on ph0 whose clock tree is balanced with this
# logic's, so its budgets count from the clock at this logic's registers
# (the beat flop's clock pin stands for them). It launches each access from a
# kit flop through about 100 um of wire, up to 0.5 ns at the slow corner, and
# holds it for two clk250 cycles, so exactly one slow2 edge takes it into the
# bus's input flops. The registers act on it two cycles later, and a read's
# data is in bus_rdata from just after the fourth edge after the launch until
# the next read. The master takes bus_rdata, bus_err and the status pins with
# a kit flop (setup up to 0.3 ns) from the fifth edge on, so their own path
# keeps one cycle.
set bus_inputs   [get_ports {bus_addr[*] bus_wdata[*] bus_we bus_re}]
set bus_outputs  [get_ports {bus_rdata[*] bus_err cal_ok trim_sat cal_busy}]
set tree_pin     [get_pins -of_objects [registers {{u_enable\.beat\[0\]}}] \
                      -filter "direction==input && name==CLK"]

set_input_delay  -clock clk250 -reference_pin $tree_pin -max 0.5 $bus_inputs
set_input_delay  -clock clk250 -reference_pin $tree_pin -min 0.0 $bus_inputs
set_output_delay -clock clk250 -reference_pin $tree_pin -max 0.3 $bus_outputs
set_output_delay -clock clk250 -reference_pin $tree_pin -min 0.0 $bus_outputs

# ------------------------------------------------------------------------------
# Asynchronous inputs and crossings
# ------------------------------------------------------------------------------
# Outside lock the detectors' decisions change at any time against their
# samplers' clocks, and each sample passes two flops into clk250. The input
# delay of 0 keeps each wire to its sampler within one ring period; its hold
# check is removed because a sample taken during a change is one that the
# synchronisers resolve.
set_input_delay -clock ph2   0.0 [get_ports {pll_early pll_late}]
set_input_delay -clock mux_c 0.0 [get_ports {dll_early dll_late}]
set_false_path -hold -from [get_ports {pll_early pll_late dll_early dll_late}]

# rst_n is asserted asynchronously and released through the two-flop reset
# synchroniser of clk250, so its own path is not timed.
set_input_delay -clock clk250 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Every crossing between clk250 and the other clocks enters a two-flop
# synchroniser or an asynchronous clear, or is the frequency counter's window
# select, which is held while its request toggle passes two reference flops.
# Each keeps a bound of one ring period on its data path; hold does not apply.
foreach {launch capture} {clk250 ref_clk  ref_clk clk250  ph2 clk250
                          mux_c clk250  clk250 ph2  clk250 mux_c} {
    set_max_delay -ignore_clock_latency $ring_period \
        -from [get_clocks $launch] -to [get_clocks $capture]
    set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}

# ------------------------------------------------------------------------------
# Multicycle paths
# ------------------------------------------------------------------------------
# The slow registers change only on edges where their enable is high, and
# every slow4 edge is also a slow2 edge. A path between slow registers
# therefore has two cycles, and four from one slow4 register to another;
# the logic bench checks both at every slow edge. Paths from every-cycle
# registers into slow ones, and the enables' own paths, keep one cycle.
set slow4_registers [registers {{u_cal_seq\.} {u_fll\.} {found_code\[} {busy_last}}]
set slow2_registers [registers {{u_regs\.} {bus_addr_q\[} {bus_wdata_q\[} {bus_we_q}
                                {bus_re_q} {start_last} {dll_seen\[} {u_bbpi\.code\[}
                                {u_bbpi\.fraction\[} {u_bbpi\.pair\[} {u_bbpi\.active}}]

set_multicycle_path -setup 2 -from $slow2_registers -to $slow2_registers
set_multicycle_path -hold  1 -from $slow2_registers -to $slow2_registers
set_multicycle_path -setup 2 -from $slow2_registers -to $slow4_registers
set_multicycle_path -hold  1 -from $slow2_registers -to $slow4_registers
set_multicycle_path -setup 2 -from $slow4_registers -to $slow2_registers
set_multicycle_path -hold  1 -from $slow4_registers -to $slow2_registers
set_multicycle_path -setup 4 -from $slow4_registers -to $slow4_registers
set_multicycle_path -hold  3 -from $slow4_registers -to $slow4_registers

# Reset release into the slow registers, which have a synchroniser of their
# own: each holds its reset value until its enable first rises, and every
# enable is still low at the first two edges after the release (logic bench
# case release_multicycle), so a slow register may leave reset at either
# edge. The loop's p and held flops on the same reset take zero while the
# loop is inactive, which it is until its first slow2 step, the slice
# enables take their counters' early enables, also low at both edges, and
# the frequency counter's clk250 side holds until the fll's first start or
# the reference side's gate, both still low then.
set release_flop  [registers {{u_slow_reset/stages\[1\]}}]
set release_ends  [concat $slow2_registers $slow4_registers [slice_loads] \
                       [registers {{u_bbpi\.p\$} {u_bbpi\.held\[} {u_freq_count\.}}]]
set_multicycle_path -setup 2 -from $release_flop -to $release_ends
set_multicycle_path -hold  1 -from $release_flop -to $release_ends

# The reference side's window counter and gate move only on every second
# reference edge (logic bench case window_multicycle).
set window_registers [registers {{u_freq_count\.remaining\[} {u_freq_count\.gate_ref}}]
set_multicycle_path -setup 2 -from $window_registers -to $window_registers
set_multicycle_path -hold  1 -from $window_registers -to $window_registers

# Frequency count into the fll: the count stops at the gate's fall, and done
# rises one cycle later and holds, so the slow4 edge at which the fll takes
# the count comes at least two cycles after its last change (logic bench
# case fll_step_multicycle). The fll's registers form one step bank after
# synthesis, and the count reaches only its code, last count and match.
set count_sources [registers {{u_freq_count\.low\[} {u_freq_count\.middle\[}
                              {u_freq_count\.top\[}}]
set count_targets [registers {{u_fll\.}}]
set_multicycle_path -setup 2 -from $count_sources -to $count_targets
set_multicycle_path -hold  1 -from $count_sources -to $count_targets

# The trims, mux select, delay-line code and park are static inputs of the
# ring, mux and delay line, driven from slow registers. The sequencer takes
# its next dll decision eight cycles after it changes them (logic bench case
# analog_line_wait). The decision it reads left the detector's sampler at a
# mux_c edge four to five cycles after the change and passed two flops, and
# the detector compared edges of the period before that sample. The logic's
# path to the lines is given the first two cycles, which leaves the ring,
# mux and delay line the third to settle.
set analog_outputs [get_ports {trim[*] mux_sel[*] dcdl_code[*] cal_park}]
set_output_delay -clock clk250 0.0 $analog_outputs
set_multicycle_path -setup 2 -to $analog_outputs
set_multicycle_path -hold  1 -to $analog_outputs

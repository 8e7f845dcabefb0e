# pv_ctrl.sdc -- timing constraints of the control logic pv_ctrl (digital/pv_ctrl.v), for
# OpenSTA (digital/sta/sta.tcl). Units: ns, pF (the sky130_fd_sc_hd Liberty's).
# Interface figures: digital/sta/ls_delay.sp (ngspice, the shifters pv_ls_up, ss at -40 and
# 125 C, VDD1V8 1.60 V, VDD3V3 2.97 V) and, per corner, digital/sta/clock.sp (the clock and cmp
# as the generator drives them: run_sta.tcl writes them into the corner's clock.sdc, which
# sta.tcl reads after this file); see digital/sta/README.md.

# ---- pump clock: the ring oscillator's clock through the generator's pv_ckout (pv_ls_dn and the
# kit's clkbuf_4 on VDD1V8) into the logic's clk. Period 1/max(f_clk) = 1/40e6 Hz = 25 ns
# (spec/spec.txt row f_clk; the ring runs at 19-36 MHz). 50 % waveform at the ring.
create_clock -name clk -period 25.0 -waveform {0 12.5} [get_ports clk]
# One net from the buffer to the 12 clock pins, so no skew is modelled. Its transition at the
# pins (each edge) and its latency from the ring (pv_ckout's delay, each edge, as source
# latency: the difference of the two is the path's duty-cycle distortion) are the corner's
# ngspice figures, in clock.sdc, not here.
# Both edges are used (e1 on the falling edge, e2 and reg_loop on the rising), so half-period
# paths see the duty cycle. Setup uncertainty 1.25 ns (5 % of the period): duty-cycle error
# 1.0 ns (the ring's own asymmetry assumed <= 0.7 ns, and margin; pv_ckout's own is in the
# latencies) plus 0.25 ns of cycle jitter. Hold: 0.1 ns (one clock net, launch and capture on
# the same edge).
set_clock_uncertainty -setup 1.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
# The clock gates (reg_loop.v: two sky130_fd_sc_hd__dlclkp_1, group A's and group B's flops
# behind them): the clock is ideal up to the clock net's pins (latency and transition from
# clock.sdc), and propagated from each gate's CLK pin on, so that the flops behind a gate get
# their clock the gate's own delay later (Liberty, at the transition of the clock at its CLK
# pin: sta.tcl sets clk's input transition to the clock's, edge by edge). The hold checks of
# the paths from the ungated flops (synchroniser, pcnt[1:0], run, ready) into the gated ones see that
# delay, and the setup and hold checks of each gate's GATE pin against its CLK (the Liberty's
# clock-gating integrated cell, latch_posedge) are timed as any other check.
set_propagated_clock [get_pins -of_objects [get_cells -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *] -filter "lib_pin_name == CLK"]

# ---- serial host interface: its own clocks, asynchronous to clk. Assumed rate: sclk at most
# 10 MHz (100 ns), no spec row gives it. strobe is modelled as a clock of the same period
# whose rising edge comes at least half an sclk period after the last sclk rising edge
# (serial_reg.v: strobe low while sclk toggles, sclk stable around the strobe edge).
create_clock -name sclk -period 100.0 -waveform {0 50} [get_ports sclk]
create_clock -name strobe -period 100.0 -waveform {50 75} [get_ports strobe]
set_clock_transition 1.0 [get_clocks {sclk strobe}]
set_clock_groups -asynchronous -group {clk} -group {sclk strobe}

# ---- inputs. cmp comes through the generator's pv_cmpout (pv_ls_dn and the kit's buf_2): its
# transition is the corner's ngspice figure, in clock.sdc. rst_n, en and sdi come from the
# host: 1.0 ns, a requirement on the host's drivers (the datasheet's interface figures).
set_input_transition 1.0 [get_ports {rst_n en sdi}]
# cmp: the comparator's decision, asynchronous to clk. It drives only the first flop of the
# 2-flop synchroniser (sta.tcl checks that fan-out), so that flop's D is its only timing
# endpoint. It has no real arrival time: input delay 0 only asks the wire from the pin to
# that flop to settle within a period (it must not eat the synchroniser's resolution time),
# and hold is a false path (an asynchronous input has no hold relation; a change at the edge
# is what the synchroniser resolves). The comparator delay (spec row td_cmp) is a loop latency.
set_input_delay -clock clk 0.0 [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
# en: quasi-static, and reg_loop.v requires it synchronous to clk (from a clk-domain flop or
# synchroniser upstream): 2.0 ns = that flop's clock-to-Q (0.8 ns at ss -40 C) + routing.
set_input_delay -clock clk 2.0 [get_ports en]
# rst_n: asynchronous, from the host, both edges; no reset synchroniser. Its release is safe
# with en low (the host's sequence): every clk-domain flop's D then equals its reset value
# (reg_loop's next state with en = 0 is its reset state, e1 samples en & run = 0, e2 samples
# e1 = 0; only the synchroniser takes cmp, which it resolves anyway), so whichever edge a flop
# leaves reset on changes nothing. Recovery is timed with input delay 0 against clk and sclk:
# the reset net must reach every flop within the (half) period less the recovery time, so
# that all flops leave reset on the same edge. Removal is a false path (asynchronous release,
# as hold for cmp).
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_input_delay -clock sclk 0.0 -add_delay [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
# sdi: the host changes it on sclk's falling edge (+5 ns), it is sampled on the rising edge.
set_input_delay -clock sclk -clock_fall 5.0 [get_ports sdi]

# ---- outputs. Load 10 fF each: pv_ls_up's input (thick-oxide inverter wn=1 wp=2 l=0.5 and
# the pull-down w=2 l=0.5, about 7-9 fF of gate) or a comparable logic/pad input.
set_load 0.010 [all_outputs]
# phi1/phi2 go through pv_ls_up to the pump's phase generator; phi1 = clk & e1 (e1 on the
# falling edge) must be settled before the rising edge and phi2 = ~clk & e2 before the
# falling edge, less the shifter's delay: 0.80 ns at ss -40 C, 1.05 ns at ss 125 C
# (ls_delay.sp) -> 1.2 ns. So each has half a period minus 1.2 ns.
set_output_delay -clock clk 1.2 [get_ports phi1]
set_output_delay -clock clk -clock_fall 1.2 [get_ports phi2]
# div_rst through pv_ls_up (DRSTI) to the divider's reset switches: within one period less
# the shifter's delay. run (observation) and ready (status) are read by slow consumers:
# within one period.
set_output_delay -clock clk 1.2 [get_ports div_rst]
set_output_delay -clock clk 0.0 [get_ports {run ready}]
# sdo: the host samples it on the next sclk rising edge, with a 10 ns setup (assumed).
set_output_delay -clock sclk 10.0 [get_ports sdo]
# sel, trims: quasi-static, change on the strobe edge only; to the switch-matrix drivers and
# trims, whose own timing (microseconds, spec rows t_sw, t_dis) is measured from the strobe:
# settled within one strobe period.
set_output_delay -clock strobe 0.0 [get_ports {sel[*] reg_trim[*] osc_trim[*]}]

# ---- on-chip variation: late and early derates (spec/spec.txt @sta_derate)
set_timing_derate -late 1.05
set_timing_derate -early 0.95

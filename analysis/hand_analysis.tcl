#!/usr/bin/env tclsh
# peakvolt hand analysis of the pump (release 1). Plain tclsh, no simulator.
# Reads the pump parameters (pump/params.tcl) and the specification table
# (spec/spec.txt); prints each derived figure with its reason, then confirms or
# revises each row of the brief's table.
# usage: tclsh analysis/hand_analysis.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root pump params.tcl]
source [file join $root tools pv.tcl]
set spec [pv::read_spec [file join $root spec spec.txt]]
proc row {id} { set r [pv::spec_row $::spec $id]; if {$r eq ""} { error "no row $id" }; return $r }
proc say {fmt args} { puts [format $fmt {*}$args] }
proc sec {t} { puts "\n== $t" }

# ---- conditions (brief) and device numbers (kit models, tt 27 C)
set VDD   3.3      ;# clock supply and pump input (brief)
set VHV   9.0      ;# regulated high rail (brief)
set ILOAD 1e-6     ;# load (brief)
set CL    2e-12    ;# load capacitance (brief)
set VMID  4.5      ;# intermediate rail (brief)
# g5v0d10v5 thresholds at about 1 uA/um, tt 27 C (ngspice DC sweep of the kit model):
set VTN0  0.86
set VTP0  1.07
set VGOX  5.5      ;# gate-oxide rating (brief)
set VMIM  5.0      ;# MIM layer validated range (SkyWater)
set CMIM  2.0e-15  ;# F/um^2 per MIM layer (kit model)
set CBP   12.4e-18 ;# F/um^2 met3 to substrate (Magic sky130A tech, areacap)

sec "Clock amplitude"
say "A reverse-biased Dickson switch sees 2*k*Vclk - Vd0 across gate and source: the"
say "neighbouring nodes swing in antiphase. With a 3.3 V CMOS clock (k = 0.95,"
say "Vd0 = 0.8 V) that is %.2f V against the %.1f V gate rating: no margin at the fast corner" [expr {2*0.95*$VDD-0.8}] $VGOX
say "or at 3.63 V supply (%.2f V). The output stage of each clock driver is therefore an NMOS" [expr {2*0.95*3.63-0.8}]
say "follower (body tied to source, deep n-well): Vclk = VDD - Vtn0 = %.2f V." [expr {$VDD-$VTN0}]
set VCLK [expr {$VDD-$VTN0}]
set REV [expr {2*0.95*$VCLK-0.8}]
say "  reverse voltage across a switch: 2*k*Vclk - Vd0 = %.2f V (limit %.1f V)" $REV $VGOX

sec "Per-stage gain, stage count, intermediate tap"
set N $P(stages)
# top-plate parasitic per node: 3 CTS junctions + wiring, about 30 fF
set CS 30e-15
set C [expr {$CMIM*[lindex $P(cap_side) end]**2*([lindex $P(cap_stack) end] eq "par" ? 2 : 0.5)}]
set k [expr {$C/($C+$CS)}]
# Shin's switch at the pumping current: the drop is about 0.8 of |Vtp| (moderate inversion)
set VD [expr {0.8*$VTP0}]
# clock frequency: ring of 5 stages, L = ring_l; measured in the bench (f_clk)
set F 20e6
set ILOSS [expr {$ILOAD/($F*$C)}]
set G [expr {$k*$VCLK - $VD - $ILOSS}]
say "stage capacitor (top stages) C = %.2f pF; top-plate parasitic Cs = %.0f fF: k = C/(C+Cs) = %.3f" [expr {$C*1e12}] [expr {$CS*1e15}] $k
say "  top-plate loss in gain per stage: (1-k)*Vclk = %.0f mV" [expr {(1-$k)*$VCLK*1e3}]
say "switch drop at pumping current Vd = 0.8*|Vtp| = %.2f V (Shin's switch keeps Vsb = 0)" $VD
say "per-stage loss at %.0f uA, f = %.0f MHz: I/(f*C) = %.0f mV" [expr {$ILOAD*1e6}] [expr {$F/1e6}] [expr {$ILOSS*1e3}]
say "gain per stage g = k*Vclk - Vd - I/(f*C) = %.2f V" $G
set HEAD 1.0
set NREQ [expr {($VHV+0.4+$HEAD - ($VDD-$VD) + $VD)/$G}]
say "stages for 9.4 V + %.1f V regulation headroom: N >= (Vhv - (VDD-Vd) + Vd)/g = %.1f -> N = %d" $HEAD $NREQ $N
set V0 [expr {$VDD - $VD + $N*($k*$VCLK-$VD) - $VD}]
set RS [expr {$N/($F*$C)}]
say "open-circuit rail V0 = VDD - Vd + N*(k*Vclk - Vd) - Vd = %.2f V; Rs = N/(f*C) = %.0f kohm" $V0 [expr {$RS/1e3}]
say "  loaded rail at 1 uA: V0 - I*Rs = %.2f V (the regulation target is 9.0 V)" [expr {$V0-$ILOAD*$RS}]
set m $P(mid_tap)
set VSG 1.15 ;# clamp PMOS (W/L = mclamp_w/mclamp_l = 0.5/8), weak inversion, tt 27 C: the 1/2
             ;# clamp's 0.95 V plus 0.23 V a decade (a DC sweep of the 1/2 device) for 8x less W/L
say "MID: rectified from node n%d through a narrow, long switch and clamped by a PMOS whose" $m
say "  gate sits on VDD3V3: MID = VDD3V3 + Vsg = %.2f V (target %.1f V). A rectified tap alone" [expr {$VDD+$VSG}] $VMID
say "  carries only leakage and sits at the open-circuit level of the lower stages whatever"
say "  the regulated HV is (%.2f V from n%d here), because in a gated Dickson the lower nodes" \
    [expr {$VDD - $VD + $m*($k*$VCLK-$VD)}] $m
say "  rest at their no-load level; the thesis' tap two stages below the output"
say "  (000_4f5482c496500429.txt l.806-810, 856-858) holds HV-MID only for a pump that runs"
say "  continuously. The clamp makes MID independent of the pump: its spread is that of Vsg,"
say "  about +-0.15 V over corners and temperature, and it follows VDD3V3 one to one."
say "MID's reservoir is tied to HV, not to ground: MID then follows HV's"
say "  burst ripple, and HV-MID (the level shifters' stack voltage) carries only what the tap"
say "  injects into MID during a burst before the clamp takes it away (below)."
sec "Capacitors: stacking and area"
set tot 0.0
for {set i 1} {$i <= $N} {incr i} {
    set s [lindex $P(cap_side) [expr {$i-1}]]; set st [lindex $P(cap_stack) [expr {$i-1}]]
    # highest voltage across the stage capacitor: node valley when its clock is low
    set vmax [expr {min($VDD - $VD + ($i-1)*($k*$VCLK-$VD), $VHV+$VD)}]
    set c [expr {$CMIM*$s*$s*($st eq "par" ? 2 : 0.5)}]
    set per [expr {$st eq "par" ? $vmax : $vmax/2}]
    set tot [expr {$tot + $s*$s}]
    say "  C%d: %4.1f um side, %s, %.2f pF, sees up to %.1f V -> %.1f V per MIM layer%s" $i $s $st [expr {$c*1e12}] $vmax $per \
        [expr {$per > $VMIM ? "  OVER 5 V" : ""}]
}
say "layers in parallel (4 fF/um^2) where the capacitor sees <= 5 V, in series (1 fF/um^2) above."
set cm [expr {$P(cmid_side)**2}]; set cr [expr {$P(cres_side)**2}]
say "MID reservoir %.1f pF, HV reservoir %.1f pF (series stacks): the HV reservoir divides each" [expr {$CMIM*$cm*0.5e12}] [expr {$CMIM*$cr*0.5e12}]
say "  pump cycle's charge packet, which sets the ripple of the gated rail (below)."
set area [expr {$tot+$cm+$cr}]
say "MIM plate area %.0f um^2 (layers stacked over each other share it)" $area

sec "Bottom-plate loss, supply current, efficiency"
set cbp [expr {$CBP*$tot}]
say "bottom plates (met3) on the clock side: %.1f fF in all to substrate; driver power" [expr {$cbp*1e15}]
say "  f*Cbp*Vclk*VDD = %.2f uW, %.2f uA from VDD while pumping" [expr {$F*$cbp*$VCLK*$VDD*1e6}] [expr {$F*$cbp*$VCLK*1e6}]
set CDRV 0.6e-12 ;# ring, non-overlap gates and driver chain, switched each cycle
set IOVH [expr {$F*($CDRV + $cbp + $N*$CS)*$VDD}]
say "clock overhead (ring + drivers %.1f pF, top-plate parasitics): %.1f uA while pumping" [expr {$CDRV*1e12}] [expr {$IOVH*1e6}]
set IP [expr {($V0-$VHV)/$RS}]
set DUTY [expr {min(1.0,$ILOAD/$IP)}]
set IDD [expr {($N+1)*$ILOAD + $DUTY*$IOVH}]
say "pump current at 9.0 V: (V0-9)/Rs = %.2f uA; duty while regulating at 1 uA = %.2f" [expr {$IP*1e6}] $DUTY
say "supply current while regulating: (N+1)*I + duty*overhead = %.1f uA (brief <= 100 uA)" [expr {$IDD*1e6}]
set ETA [expr {$VHV*$ILOAD/($VDD*$IDD)}]
set ETAI [expr {$VHV/(($N+1)*$VDD)}]
say "efficiency %.1f %%, ideal Dickson limit Vout/((N+1)*VDD) = %.1f %%, ratio %.2f" [expr {$ETA*100}] [expr {$ETAI*100}] [expr {$ETA/$ETAI}]

sec "Start-up, ripple between rails"
set CT [expr {$CL + $CMIM*$cr*0.5}]
set TAU [expr {$RS*$CT}]
set TS [expr {$TAU*log($V0/($V0-0.9*$VHV))}]
say "start-up to 8.1 V into 2 pF + HV reservoir: Rs*C*ln(V0/(V0-8.1)) = %.2f us (brief <= 20 us)" [expr {$TS*1e6}]
set STEP [expr {($V0-$VHV)*$C/($N*$CT)}]
say "ripple of a gated pump: one cycle's charge (V0-V)*C/N into the rail capacitance:"
say "  %.0f mV at tt. The bang-bang loop adds its latency: comparator (about 40 ns) and 4 clocks" [expr {$STEP*1e3}]
set TLAT [expr {40e-9 + 4.0/$F}]
say "  (synchroniser, registered run, clock gate) = %.0f ns, over which HV keeps falling (load) or" [expr {$TLAT*1e9}]
say "  rising (pump minus load): HV ripple ~ Tlat*Ipump/C = Tlat*(V0-V)/(Rs*C) = %.0f mV." [expr {$TLAT*($V0-$VHV)/($RS*$CT)*1e3}]
say "  The packet grows with V0 - V: at the fast, hot corner V0 is about 3.5 V higher: %.0f mV." [expr {($V0+3.5-$VHV)*$C/($N*$CT)*1e3}]
say "  That is HV's ripple. MID follows it through its reservoir (tied to HV), so it cancels in"
say "  HV-MID to first order; what remains is the tap's charge into MID during a burst over"
say "  the MID reservoir, Q/Cmid, taken back by the clamp between bursts. The tap switch"
say "  (W/L %.1f/%.0f) and the clamp are not modelled here: the benches measure it." $P(cts_mid_w) $P(cts_mid_l)

sec "Pump core area"
set fp [pv::footprint [pv::parse_files [file join $root pump pump_core.spice]] pv_pump_core]
say "netlist footprint estimate: MIM %.0f um^2 + transistors %.0f um^2 = %.4f mm^2 (brief <= 0.02 mm^2)" \
    [dict get $fp mim] [dict get $fp fet] [expr {[dict get $fp total]*1e-6}]

sec "The brief's table: confirmed or revised"
foreach r $spec {
    if {[dict get $r kind] ne "brief"} continue
    set lim "[expr {[dict get $r min] eq "" ? "-" : [dict get $r min]}] .. [expr {[dict get $r max] eq "" ? "-" : [dict get $r max]}] [dict get $r unit]"
    set why [dict get $r reason]
    say "  %-10s brief: %-32s ours: %-20s %s" [dict get $r id] [dict get $r brief] $lim \
        [expr {$why eq "" ? "confirmed" : "REVISED: $why"}]
}

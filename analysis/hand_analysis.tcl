#!/usr/bin/env tclsh
# peakvolt hand analysis of the pump (release 1). Plain tclsh, no simulator.
# Reads the pump parameters (pump/params.tcl) and the specification table
# (spec/spec.txt); prints each derived figure with its reason, then confirms or
# revises each row of the requirements' table. Writes its predictions of the rows that benches
# also simulate to build/analysis/predictions.txt ('<row> <value in SI units>') and, when a
# schematic run exists (build/runs/<short|full|typ>/summary.txt), prints them beside the
# simulated values at tt 27 C with their ratio and the band of spec/xcheck.txt ('@hand').
# usage: tclsh analysis/hand_analysis.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root pump params.tcl]
source [file join $root tools pv.tcl]
set spec [pv::read_spec [file join $root spec spec.txt]]
proc row {id} { set r [pv::spec_row $::spec $id]; if {$r eq ""} { error "no row $id" }; return $r }
proc say {fmt args} { puts [format $fmt {*}$args] }
proc sec {t} { puts "\n== $t" }
set PRED [dict create]   ;# row -> predicted value (SI), written to build/analysis/predictions.txt

# ---- conditions (requirements) and device numbers (kit models, tt 27 C)
set VDD   3.3      ;# clock supply and pump input (requirements)
set VDD18 1.8      ;# logic supply (requirements)
set VHV   9.0      ;# regulated high rail (requirements)
set ILOAD 1e-6     ;# load (requirements)
set CL    2e-12    ;# load capacitance (requirements)
set VMID  4.5      ;# intermediate rail (requirements)
# g5v0d10v5 thresholds at about 1 uA/um, tt 27 C (ngspice DC sweep of the kit model):
set VTN0  0.86
set VTP0  1.07
set IUT   1e-6     ;# the current per um of width at which VTN0/VTP0 are taken
set VTH   0.02585  ;# kT/q at 27 C
set NSS   1.4      ;# subthreshold slope factor of g5v0d10v5 (about 84 mV a decade)
set VGOX  5.5      ;# gate-oxide rating (requirements)
set VMIM  5.0      ;# MIM layer validated range (SkyWater)
set CMIM  2.0e-15  ;# F/um^2 per MIM layer (kit: sw_cap_mim_ca)
set DWMIM 0.15     ;# um added to each side of a MIM plate (kit: sw_cap_mim_dw)
set CBP   12.4e-18 ;# F/um^2 met3 to substrate (Magic sky130A tech, areacap)
# Gate and junction charge over a 0 -> 3.3 V swing, as capacitance (ngspice transient of the
# kit model, charge integrated at the gate / drain, the other terminals at rest): gate of a
# 10/4.5 and a 10/0.5 device gives the channel per um^2 and the overlap per um of width.
set COXN  2.63e-15 ;# F/um^2 n channel      (10/4.5: 121 fF, 10/0.5: 16.0 fF)
set COVN  0.142e-15;# F/um   n overlap, each side
set COXP  2.17e-15 ;# F/um^2 p channel      (10/4.5: 100 fF, 10/0.5: 13.4 fF)
set COVP  0.128e-15;# F/um   p overlap, each side
set CJN   0.70e-15 ;# F/um   n drain junction (ad = W/2, pd = 2W+1) and overlap, 0 -> 3.3 V
set CJP   0.66e-15 ;# F/um   p drain junction, the same
# saturation currents at |Vgs| = |Vds| = 3.3 V (DC point of the kit model)
set IDN45 50.6e-6  ;# n 1/4.5
set IDP45 30.7e-6  ;# p 2/4.5
set IDN05 346e-6   ;# n 1/0.5
# crowbar current of an inverter averaged over its input swept 0..3.3 V (DC sweep):
set IXS   14.1e-6  ;# wn/wp = 1/2, L = 0.5
set IXL   0.75e-6  ;# wn/wp = 1/2, L = 4.5
set RSHX  2000.0   ;# ohm/sq of res_xhigh_po (kit: sw_sky130_fd_pr__res_xhigh_po_rs)
set ISU   1.13e-6  ;# reference start-up PMOS 0.42/8 at Vsg = 3.3 - VREF (DC point)
# gate and junction capacitance of a device (F), from the numbers above
proc cg {t w l} { if {$t eq "n"} { expr {$w*($::COXN*$l + 2*$::COVN)} } else { expr {$w*($::COXP*$l + 2*$::COVP)} } }
proc cj {t w}   { if {$t eq "n"} { expr {$w*$::CJN} } else { expr {$w*$::CJP} } }
# input and output capacitance of an inverter wn/wp/l
proc cin  {wn wp l} { expr {[cg n $wn $l] + [cg p $wp $l]} }
proc cout {wn wp}   { expr {[cj n $wn] + [cj p $wp]} }
# square-law drain current from the saturation current isat at |Vgs| = |Vds| = VDD
proc isq {isat vt vgs vds} {
    set k [expr {$isat/($::VDD-$vt)**2}]
    set ov [expr {$vgs-$vt}]
    if {$ov <= 0} { return 0.0 }
    if {$vds >= $ov} { return [expr {$k*$ov*$ov}] }
    return [expr {$k*(2*$ov*$vds - $vds*$vds)}]
}
# effective switching current (Na et al., IEDM 2002): the mean of I(Vgs=VDD, Vds=VDD/2) and
# I(Vgs=VDD/2, Vds=VDD); the delay of a stage is C*VDD/(2*Ieff)
proc ieff {isat vt} { expr {([isq $isat $vt $::VDD [expr {$::VDD/2}]] + [isq $isat $vt [expr {$::VDD/2}] $::VDD])/2} }

sec "Device numbers (kit models, tt 27 C)"
say "thresholds VTN0 %.2f V, VTP0 %.2f V at about 1 uA/um (DC sweeps); subthreshold slope %.0f mV a decade" $VTN0 $VTP0 [expr {$NSS*$VTH*log(10)*1e3}]
say "gate channel n %.2f, p %.2f fF/um^2, overlap n %.3f, p %.3f fF/um a side; drain junction n %.2f, p %.2f fF/um" \
    [expr {$COXN*1e15}] [expr {$COXP*1e15}] [expr {$COVN*1e15}] [expr {$COVP*1e15}] [expr {$CJN*1e15}] [expr {$CJP*1e15}]
say "  (charge of a 0 -> 3.3 V swing of the kit model's gate / drain, as capacitance: it includes"
say "  depletion and inversion as a switching node sees them)"
say "MIM %.1f fF/um^2 per layer on (side + %.2f um)^2 (kit); the schematic MIM has no bottom-plate parasitic" [expr {$CMIM*1e15}] $DWMIM

sec "Ring oscillator (pump clock)"
# ring: NAND(EN) + ring_inv inverters, wn/wp/ring_l; the last node (r4) also drives the
# clock inverter XCK (1/2/0.5), whose output CK goes out (to the control logic through the
# 3.3 -> 1.8 V level shifter pv_ls_dn in the generator, to XCKB and the phase generator in the
# self-clocked core)
set NR [expr {$P(ring_inv)+1}]
set RL $P(ring_l)
set CRG [cin $P(ring_wn) $P(ring_wp) $RL]
set CRJ [cout $P(ring_wn) $P(ring_wp)]
set IEN [ieff $IDN45 $VTN0]
set IEP [ieff [expr {$IDP45*$P(ring_wp)/2.0}] $VTP0]
set IEN [expr {$IEN*$P(ring_wn)}]
set T 0.0; set CRSUM 0.0; set TTR {}
for {set i 0} {$i < $NR} {incr i} {
    set c [expr {$CRG + $CRJ}]
    set in $IEN
    if {$i == 0} { set c [expr {$c + [cj p $P(ring_wp)]}]; set in [expr {$IEN/2}] }   ;# NAND: 2 PMOS drains, 2 NMOS in series
    if {$i == $NR-1} { set c [expr {$c + [cin 1 2 $P(gate_l)]}] }                       ;# r4 also drives XCK
    set tf [expr {$c*$VDD/2/$in}]; set tr [expr {$c*$VDD/2/$IEP}]
    set T [expr {$T + $tf + $tr}]
    set CRSUM [expr {$CRSUM + $c}]
    lappend TTR [expr {$tf + $tr}]
}
set F [expr {1.0/$T}]
set FCLK $F
say "%d stages (NAND + %d inverters), %g/%g/%g um: node = next gate %.1f fF + own drains %.1f fF" $NR $P(ring_inv) $P(ring_wn) $P(ring_wp) $RL [expr {$CRG*1e15}] [expr {$CRJ*1e15}]
say "  (the NAND's node adds a PMOS drain, the last node the clock inverter's gate): %.0f fF in all" [expr {$CRSUM*1e15}]
say "  square law from the saturation currents (n 1/4.5 %.1f uA, p 2/4.5 %.1f uA at 3.3 V):" [expr {$IDN45*1e6}] [expr {$IDP45*1e6}]
say "  Ieff = (I(VDD, VDD/2) + I(VDD/2, VDD))/2 = n %.1f uA, p %.1f uA (the NAND's NMOS stack half)" [expr {$IEN*1e6}] [expr {$IEP*1e6}]
say "  each node falls and rises once a period, each edge C*VDD/(2*Ieff): T = %.1f ns, f = %.1f MHz" [expr {$T*1e9}] [expr {$F/1e6}]
say "  (20 MHz was assumed before; the long ring_l = %.1f um sets it, not the load)" $RL
dict set PRED f_clk $F
# the ring's current: its nodes' charge every period, and the crowbar current of its slow edges
# (a full-swing edge lasts C*VDD/Ieff: the two edges of a node take 2*(tf + tr) a period; the
# next inverter's crowbar averaged over its input swing, IXL, flows for that time)
set IRSW [expr {$F*$CRSUM*$VDD}]
set IRXB 0.0
foreach t $TTR { set IRXB [expr {$IRXB + $F*2*$t*$IXL}] }
# clock inverter XCK (1/2/0.5): its output node (the 1/2/0.5 input of the next stage and its
# drains) and its crowbar: its input is the ring's slow edge
set CCK [expr {[cin 1 2 $P(gate_l)] + [cout 1 2]}]
set ICKSW [expr {$F*$CCK*$VDD}]
set ICKXB [expr {$F*2*[lindex $TTR end]*$IXS}]
set IRING [expr {$IRSW + $IRXB + $ICKSW + $ICKXB}]
say "ring current, all the time (its clock also runs the control logic): f*C*VDD = %.1f uA, crowbar %.1f uA" [expr {$IRSW*1e6}] [expr {$IRXB*1e6}]
say "  clock inverter XCK: f*C*VDD = %.1f uA, crowbar of its slow input edge (%.1f ns, mean %.1f uA over" \
    [expr {$ICKSW*1e6}] [expr {2*[lindex $TTR end]*1e9}] [expr {$IXS*1e6}]
say "  the swing) %.1f uA: ring and XCK %.1f uA" [expr {$ICKXB*1e6}] [expr {$IRING*1e6}]

sec "Clock amplitude"
say "A reverse-biased Dickson switch sees 2*k*Vclk - Vd0 across gate and source: the"
say "neighbouring nodes swing in antiphase. With a 3.3 V CMOS clock (k = 0.95,"
say "Vd0 = 0.8 V) that is %.2f V against the %.1f V gate rating: no margin at the fast corner" [expr {2*0.95*$VDD-0.8}] $VGOX
say "or at 3.63 V supply (%.2f V). The output stage of each clock driver is therefore an NMOS" [expr {2*0.95*3.63-0.8}]
say "follower (body tied to source, deep n-well): Vclk = VDD - Vtn0 = %.2f V." [expr {$VDD-$VTN0}]
set VCLK0 [expr {$VDD-$VTN0}]
set REV [expr {2*0.95*$VCLK0-0.8}]
say "  reverse voltage across a switch: 2*k*Vclk - Vd0 = %.2f V (limit %.1f V)" $REV $VGOX
# the follower keeps charging in weak inversion to the end of its half period: its Vgs falls
# below VTN0 by n*Vt*ln(I_T*t/(n*Vt*C)) (log settling of a subthreshold source into C)
set CPH 0.0
for {set i 1} {$i <= $P(stages)} {incr i 2} {
    set s [lindex $P(cap_side) [expr {$i-1}]]; set st [lindex $P(cap_stack) [expr {$i-1}]]
    set CPH [expr {$CPH + $CMIM*($s+$DWMIM)**2*($st eq "par" ? 2 : 0.5)}]
}
set VCLK [expr {$VDD - $VTN0 + $NSS*$VTH*log($IUT*$P(drv_up)*$T/2/($NSS*$VTH*$CPH))}]
say "  at the end of a half period (%.1f ns) the follower (W = %g um) has charged its phase's %.2f pF in" [expr {$T/2*1e9}] $P(drv_up) [expr {$CPH*1e12}]
say "  weak inversion to Vclk = VDD - Vtn0 + n*Vt*ln(1uA/um*W*T/2/(n*Vt*C)) = %.2f V (used for the gain;" $VCLK
say "  the stress figure above keeps VDD - Vtn0)"

sec "Per-stage gain, stage count"
set N $P(stages)
# stage capacitors from the kit (side + dw), and the top-plate parasitic of each node from the
# transfer switches' sizes: in the schematic nothing ties a pump node to ground; the node sees
# the junction of a main CTS device to its well (the well follows the higher node, so about one
# junction switches with the node) and the gate-drain overlaps to its two neighbours, which
# swing in antiphase (Miller: twice each): Cs = (Cj + 4*Cov)*W + the well switches
set CS [expr {($CJP + 4*$COVP)*$P(cts_w) + 2*([cj p $P(cts_bw)] + 2*$COVP*$P(cts_bw))}]
set CLIST {}; set KSUM 0.0; set RINV 0.0
for {set i 1} {$i <= $N} {incr i} {
    set s [lindex $P(cap_side) [expr {$i-1}]]; set st [lindex $P(cap_stack) [expr {$i-1}]]
    set ci [expr {$CMIM*($s+$DWMIM)**2*($st eq "par" ? 2 : 0.5)}]
    lappend CLIST $ci
    set KSUM [expr {$KSUM + $ci/($ci+$CS)}]
    set RINV [expr {$RINV + 1.0/$ci}]
}
set C [lindex $CLIST end]
set k [expr {$C/($C+$CS)}]
set RS [expr {$RINV/$F}]
# Shin's switch is a diode-connected PMOS with its well on the higher node (Vsb = 0). It
# conducts half a period; at a mean current I it needs Vsg = VTP0 + n*Vt*ln(2*I/(1uA/um*W))
# (weak inversion), and at no load it stops where its current no longer moves the pair of
# capacitors it connects within the half period: the settling current n*Vt*(C/2)/(T/2).
set IST [expr {$NSS*$VTH*($C/2)/($T/2)}]
proc vd {i} { expr {$::VTP0 + $::NSS*$::VTH*log((2*$i + $::IST)/($::IUT*$::P(cts_w)))} }
# rail at a load current I: VDD + sum(k_i)*Vclk - (N+1)*Vd(I) - I*sum(1/(f*C_i))
# (N+1 switches: the input switch, N-1 between stages and the output switch; the previous
# version counted N+2 drops)
proc vrail {i} { expr {$::VDD + $::KSUM*$::VCLK - ($::N+1)*[vd $i] - $i*$::RS} }
# current at a rail voltage v: solve vrail(I) = v
proc irail {v} {
    set i 1e-6
    for {set n 0} {$n < 50} {incr n} {
        set i2 [expr {($::VDD + $::KSUM*$::VCLK - ($::N+1)*[vd $i] - $v)/$::RS}]
        if {$i2 < 1e-9} { set i2 1e-9 }
        if {abs($i2-$i) < 1e-12} { set i $i2; break }
        set i [expr {0.5*($i+$i2)}]
    }
    return $i
}
set VD [vd $ILOAD]
set ILOSS [expr {$ILOAD/($F*$C)}]
set G [expr {$k*$VCLK - $VD - $ILOSS}]
say "stage capacitor (top stages) C = %.2f pF; top-plate parasitic Cs = (Cj + 4*Cov)*W + well switches = %.0f fF: k = C/(C+Cs) = %.3f" \
    [expr {$C*1e12}] [expr {$CS*1e15}] $k
say "  top-plate loss in gain per stage: (1-k)*Vclk = %.0f mV" [expr {(1-$k)*$VCLK*1e3}]
say "switch drop (diode-connected PMOS %g/%g, Vsb = 0 by Shin's well switches): Vd = VTP0 + n*Vt*ln((2I + Iset)/(1uA/um*W))" $P(cts_w) $P(cts_l)
say "  with Iset = n*Vt*(C/2)/(T/2) = %.2f uA: Vd(0) = %.2f V, Vd(1 uA) = %.2f V, Vd(7 uA) = %.2f V" [expr {$IST*1e6}] [vd 0] $VD [vd 7e-6]
say "per-stage loss at %.0f uA, f = %.1f MHz: I/(f*C) = %.0f mV" [expr {$ILOAD*1e6}] [expr {$F/1e6}] [expr {$ILOSS*1e3}]
say "gain per stage g = k*Vclk - Vd - I/(f*C) = %.2f V" $G
set HEAD 1.0
set NREQ [expr {($VHV+0.4+$HEAD - $VDD + $VD)/$G}]
say "stages for 9.4 V + %.1f V regulation headroom: N >= (Vhv - VDD + Vd)/g = %.1f -> N = %d" $HEAD $NREQ $N
set V0 [vrail 0.0]
say "open-circuit rail V0 = VDD + sum(k_i)*Vclk - (N+1)*Vd(0) = %.2f V; Rs = sum(1/(f*C_i)) = %.0f kohm" $V0 [expr {$RS/1e3}]
say "  loaded rail at 1 uA: VDD + sum(k_i)*Vclk - (N+1)*Vd(1uA) - I*Rs = %.2f V (the regulation target is 9.0 V)" [vrail $ILOAD]
set I90 [irail 9.0]
set I94 [irail 9.4]
say "pump current at HV = 9.0 V (open loop): %.2f uA (Vd = %.2f V); at 9.4 V: %.2f uA" [expr {$I90*1e6}] [vd $I90] [expr {$I94*1e6}]
dict set PRED iout_90 $I90
# MID: the pump core's MID reservoir (between MID and HV) and the generator's pv_midreg
# (hvgen/hvgen.spice): a clamp PMOS (XMC, 0.525/20) from MID to ground whose gate g
# sits on a capacitive divider of HV (XCGA over XCGB, reset with HV at 0 V while EN is low), and
# a steady current I_s fed into MID from HV by a PMOS mirror. Sizes read from the netlist.
set h [open [file join $root hvgen hvgen.spice]]; set hvtxt0 [read $h]; close $h
if {![regexp -line {^XCGA g HV pv_cap_ser side=(\S+)$} $hvtxt0 -> GASIDE]
    || ![regexp -line {^XCGB g VSS pv_cap_par side=(\S+)$} $hvtxt0 -> GBSIDE]} {
    error "hvgen/hvgen.spice: pv_midreg's divider XCGA, XCGB not found"
}
set CGA [expr {$CMIM*$GASIDE**2*0.5}]   ;# series stack, HV to g
set CGB [expr {$CMIM*$GBSIDE**2*2.0}]   ;# parallel stack, g to ground
set ALPHA [expr {$CGA/($CGA+$CGB)}]
if {![regexp -line {^XB5 hb hb HV HV \S+ w=(\S+) l=} $hvtxt0 -> W5]
    || ![regexp -line {^XB6 m6 hb HV HV \S+ w=(\S+) l=} $hvtxt0 -> W6]} {
    error "hvgen/hvgen.spice: pv_midreg's mirror XB5, XB6 not found"
}
set IB1 50e-9 ;# PB's mirror XB1 (0.42/16 against the reference's 8/8): about 50 nA at tt 27 C
set IS [expr {$IB1*$W6/$W5}] ;# I_s: XB1's current times the PMOS mirror XB5/XB6 at HV
set VSG 1.78  ;# the clamp (0.525/20, the same current density as 0.42/20 at 220 nA) at I_s, tt 27 C: a
              ;# DC point of the kit's model, 1.815 V (at the same current density: 8 x 0.42/20 at
              ;# 30 nA; -40 and 125 C: 1.794 and 1.826 V, the 15 corners 1.72-1.92 V); a subthreshold
              ;# clamp (0.5/8) spreads 0.88-1.25 V over the same corners
set VOV 0.8   ;# its overdrive there (Vsg - |Vt|, |Vt| about 1.0 V): moderate inversion
set CM [expr {$CMIM*$P(cmid_side)**2*0.5}]
set TAUM [expr {$CM*$VOV/(2*$IS)}]
say "MID: the pump core's MID reservoir (%.1f pF, between MID and HV) makes MID follow HV's burst" [expr {$CM*1e12}]
say "  ripple; pv_midreg sets its DC level. Its clamp (MID to ground) has its gate on g = alpha*HV,"
say "  a capacitive divider of HV (%.0f fF over %.0f fF, alpha = %.3f; the clamp's own gate lowers it a" [expr {$CGA*1e15}] [expr {$CGB*1e15}] $ALPHA
say "  little), and carries a steady current I_s = %.0f nA that a PMOS mirror feeds into MID from HV:" [expr {$IS*1e9}]
say "  MID = alpha*HV + Vsg(I_s) = %.3f*%.1f + %.2f = %.2f V (target %.1f V)." $ALPHA $VHV $VSG [expr {$ALPHA*$VHV + $VSG}] $VMID
dict set PRED mid_reg [expr {$ALPHA*$VHV + $VSG}]
say "  MID does not follow VDD3V3 (the former clamp, gate on VDD3V3, gave MID = VDD3V3 + Vsg). At"
say "  I_s the clamp runs near its zero-temperature-coefficient point, so Vsg spreads with process"
say "  (about 0.2 V) but little with temperature; over a few us MID follows HV one to one (the"
say "  reservoir), so the rows at the supply's steps carry HV's own move (0.1-0.17 V) on top."
say "  The clamp's gm = 2*I_s/Vov sets how fast MID settles: Cmid*Vov/(2*I_s) = %.1f us." [expr {$TAUM*1e6}]
say "  Both currents that cross MID are steady, not tied to the pump's bursts: the former rail was"
say "  rectified from stage 2, whose charge arrived in each burst and left through the clamp"
say "  between bursts, a step of HV-MID of Q/Cmid at every burst (below)."
sec "Capacitors: stacking and area"
# the nodes stand highest at no load: the smallest drop Vd(0)
set VDS [vd 0.0]
set tot 0.0
for {set i 1} {$i <= $N} {incr i} {
    set s [lindex $P(cap_side) [expr {$i-1}]]; set st [lindex $P(cap_stack) [expr {$i-1}]]
    # highest voltage across the stage capacitor: node valley when its clock is low
    set vmax [expr {min($VDD - $VDS + ($i-1)*($k*$VCLK-$VDS), $VHV+$VDS)}]
    set c [expr {$CMIM*$s*$s*($st eq "par" ? 2 : 0.5)}]
    set per [expr {$st eq "par" ? $vmax : $vmax/2}]
    set tot [expr {$tot + $s*$s}]
    say "  C%d: %4.1f um side, %s, %.2f pF, sees up to %.1f V -> %.1f V per MIM layer%s" $i $s $st [expr {$c*1e12}] $vmax $per \
        [expr {$per > $VMIM ? "  OVER 5 V" : ""}]
}
say "layers in parallel (4 fF/um^2) where the capacitor sees <= 5 V, in series (1 fF/um^2) above"
say "  (node valleys with the no-load drop Vd(0) = %.2f V: the highest they stand)" $VDS
set cm [expr {$P(cmid_side)**2}]; set cr [expr {$P(cres_side)**2}]
say "MID reservoir %.1f pF, HV reservoir %.1f pF (series stacks): the HV reservoir divides each" [expr {$CMIM*$cm*0.5e12}] [expr {$CMIM*$cr*0.5e12}]
say "  pump cycle's charge packet, which sets the ripple of the gated rail (below)."
set area [expr {$tot+$cm+$cr}]
say "MIM plate area %.0f um^2 (layers stacked over each other share it)" $area

sec "Bottom-plate loss, supply current, efficiency"
set cbp [expr {$CBP*$tot}]
say "bottom plates (met3) on the clock side: %.1f fF in all to substrate; driver power" [expr {$cbp*1e15}]
say "  f*Cbp*Vclk*VDD = %.2f uW, %.2f uA from VDD while pumping (in the layout only: the" [expr {$F*$cbp*$VCLK*$VDD*1e6}] [expr {$F*$cbp*$VCLK*1e6}]
say "  schematic MIM model has no bottom plate, so the comparison below leaves it out)"
# ---- charge drawn from VDD3V3 per pump cycle, beyond the (N+1)*Q of the pumped charge:
# the phase generator (pv_phgen): per phase the request inverter, the NOR3, the taper
# 1/3/10 and the follower / pull-down gates; every node charges once a cycle
set L5 $P(gate_l)
set W1 [lindex $P(drv_wn) 0]; set W2 [lindex $P(drv_wn) 1]; set W3 [lindex $P(drv_wn) 2]
set cph1b [expr {[cg n $P(nor_wn) $L5] + [cg p $P(nor_wp) $L5] + [cout 1 2]}]                        ;# request inverter -> NOR3 input
set cx1   [expr {[cin $W1 [expr {2*$W1}] $L5] + [cj n [expr {3*$P(nor_wn)}]] + [cj p [expr {3*$P(nor_wp)}]]}] ;# NOR3 out (+ its series PMOS nodes)
set cd11  [expr {[cin $W2 [expr {2*$W2}] $L5] + [cout $W1 [expr {2*$W1}]]}]
set cd12  [expr {[cin $W3 [expr {2*$W3}] $L5] + [cg n $P(drv_up) $P(drv_l)] + [cg n $P(nor_wn) $L5] + [cg p $P(nor_wp) $L5] + [cout $W2 [expr {2*$W2}]]}]
set cd13  [expr {[cg n $P(drv_dn) $P(drv_l)] + [cout $W3 [expr {2*$W3}]]}]
set CPHG  [expr {2*($cph1b + $cx1 + $cd11 + $cd12 + $cd13)}]
set CPHI  [expr {2*([cj n $P(drv_up)] + [cj n $P(drv_dn)])}]   ;# PHI nodes: follower source and pull-down drain
# the follower and the pull-down overlap for the delay of the last taper inverter (its gate
# d1_3 lags d1_2): the follower, its gate half way up, drives the pull-down for that time
set TOV   [expr {$cd13*$VDD/2/[ieff [expr {$IDN05*$W3}] $VTN0]}]
set QSHT  [expr {2*[isq [expr {$IDN05*$P(drv_up)}] $VTN0 [expr {$VDD/2}] $VCLK]*$TOV}]
# top plates: every node's Cs is swung by k*Vclk each cycle through the drivers
set QTOP  [expr {$N*$CS*$k*$VCLK}]
set QCYC  [expr {$CPHG*$VDD + $CPHI*$VCLK + $QSHT + $QTOP}]
say "charge from VDD per pump cycle besides the pumped charge (N+1)*Q:"
say "  phase generator nodes (2 x: request inverter, NOR3, taper %g/%g/%g, follower and pull-down gates) %.0f fF * VDD = %.2f pC" \
    $W1 $W2 $W3 [expr {$CPHG*1e15}] [expr {$CPHG*$VDD*1e12}]
say "  clock lines PHI1/PHI2 (follower sources, pull-down drains) %.0f fF * Vclk = %.2f pC" [expr {$CPHI*1e15}] [expr {$CPHI*$VCLK*1e12}]
say "  follower/pull-down overlap (%.0f ps, the last taper stage's delay): %.2f pC" [expr {$TOV*1e12}] [expr {$QSHT*1e12}]
say "  top plates N*Cs*k*Vclk = %.2f pC: in all %.2f pC a cycle, %.1f uA at f while pumping" [expr {$QTOP*1e12}] [expr {$QCYC*1e12}] [expr {$QCYC*$F*1e6}]
# level shifters of the phase requests (pv_ls_up, generator only): o1, o2, o3, out at 3.3 V;
# the ratioed flip (NMOS 2/0.5 against PMOS 0.5/1) lasts tens of ps: left out
set CLS [expr {2*([cg p 0.5 1] + [cj n 2] + [cj p 0.5] + [cg p 0.5 1] + [cin 1 2 $L5] + [cj n 2] + [cj p 0.5] + [cin 1 2 $L5] + [cout 1 2] + [cin 1 2 $L5] + [cout 1 2])}]
set QLS [expr {$CLS*$VDD}]
say "  phase-request level shifters (generator only, 2 x pv_ls_up): %.0f fF * VDD = %.2f pC a cycle" [expr {$CLS*1e15}] [expr {$QLS*1e12}]

# ---- supply current while regulating (the bench hvgen_reg: 1 uA into 2 pF; the control logic
# below, from its Liberty energies: the bench ctrl_supply measures it at gate level)
set DUTY [expr {min(1.0,$ILOAD/$I90)}]
set IPUMP [expr {($N+1)*$ILOAD}]
set IBURST [expr {$DUTY*$F*($QCYC + $QLS)}]
# the reference: PTAT current Vt*ln(8)/R1 in three branches (XM1, XM2, XM3) and the start-up
set R1L 27.0; set R1W 1.0
set R1 [expr {$RSHX*($R1L-0.0592)/($R1W-0.056) + 2*188.2/($R1W-0.056+1.41)}]
set IPT [expr {$VTH*log(8)/$R1}]
set IBGR [expr {3*$IPT + $ISU}]
# the comparator: tail XMT (8/4) mirrors PB (8/8): 2*Iptat; the second stage's current source
# XMF (1/1) about another Iptat while its output o1 is low (XME on: the rail below its target, about
# the pump's duty). Its output inverter XI2 (1/2/0.5) conducts while o1 crosses its window: o1
# rises at Iptat/C(o1) (XMF alone), so each rising edge costs about IXS (the inverter's crowbar
# averaged over its input swing) for C(o1)*VDD/Iptat; o1 falls fast (XME). One rising edge a
# burst; bursts come at the rate at which the load takes HV's ripple back off the rail:
# ILOAD/(ripple*C). HV's ripple: the loop's latency times the pump's net current.
set TLAT [expr {40e-9 + 4.0/$F}]
set CTR  [expr {$CL + $CMIM*$cr*0.5}]
set RIPHV [expr {$TLAT*($V0-$VHV)/($RS*$CTR)}]
set FBST [expr {$ILOAD/($RIPHV*$CTR)}]
set CO1 [expr {[cin 1 2 $L5] + [cj p 1] + [cj n 0.42]}]
set ITAIL [expr {2*$IPT}]
set ICMPX [expr {$FBST*$IXS*$CO1*$VDD/$IPT}]
set ICMP [expr {$ITAIL + $DUTY*$IPT + $ICMPX}]
# 1.8 V: the clock's level shifter pv_ls_dn (two 1/2/0.5 inverters on VDD1V8) at f
set ILSDN [expr {$F*([cin 1 2 $L5] + 2*[cout 1 2])*$VDD18}]
set IDD [expr {$IPUMP + $IBURST + $IRING + $IBGR + $ICMP + $ILSDN}]
say "pump current at 9.0 V %.2f uA: duty while regulating at 1 uA = I/I(9 V) = %.2f" [expr {$I90*1e6}] $DUTY
say "supply current while regulating, term by term (VDD3V3 + VDD1V8):"
say "  pumped charge (N+1)*I                                   %5.1f uA" [expr {$IPUMP*1e6}]
say "  phase generator, clock lines, top plates, request level shifters, duty*f*Q  %5.1f uA" [expr {$IBURST*1e6}]
say "  ring oscillator and its clock inverter, all the time    %5.1f uA" [expr {$IRING*1e6}]
say "  reference: 3 branches of Vt*ln(8)/R1 (R1 = %.1f kohm: %.2f uA) + start-up %.2f uA  %5.1f uA" \
    [expr {$R1/1e3}] [expr {$IPT*1e6}] [expr {$ISU*1e6}] [expr {$IBGR*1e6}]
say "  comparator: tail 2*Iptat %.1f uA + duty*Iptat %.2f uA + output inverter %.2f uA (%.0f fF at o1, a burst every %.2f us)  %5.1f uA" \
    [expr {$ITAIL*1e6}] [expr {$DUTY*$IPT*1e6}] [expr {$ICMPX*1e6}] [expr {$CO1*1e15}] [expr {1e6/$FBST}] [expr {$ICMP*1e6}]
say "  clock level shifter to 1.8 V (VDD1V8)                  %5.1f uA" [expr {$ILSDN*1e6}]
say "the generator without its control logic: %.1f uA" [expr {$IDD*1e6}]
# the control logic (the synthesised pv_ctrl, sky130_fd_sc_hd on VDD1V8; the row i_logic, and
# part of i_supply). Its clock runs all the time; reg_loop gates two groups of its flops
# (digital/reg_loop.v): on the clock every cycle are the synchroniser 2, pcnt[1:0] 2, run and
# ready, and clk_gate's 2 = 8 flops, and the two clock gates (sky130_fd_sc_hd__dlclkp_1); group A
# (state 3, cnt 3, div_rst: 7 flops) is clocked in the 1 + N_REF + N_BLANK clocks of each
# refresh period (2^K + 1 + N_REF + N_BLANK clocks) that are not REG, and at pcnt == PMAX; group
# B (pcnt[7:2], 6 flops) in those not in REG and at every 4th clock of REG. A flop: the Liberty (tt 1.8 V)
# gives 16 + 25 fJ of internal energy a clock cycle and 1.8 fF of clock pin; a gate: 6 + 20 fJ
# at its CLK and 4.2 fF of pin every cycle, and about 20 fJ more at its GCLK in a cycle it lets
# through (GCLK's internal energy into about 20 fF). The logic between the flops switches with
# the counter: left out. The clock reaches the flops through the generator's buffer (pv_ckout:
# the kit's clkbuf_4), which also charges the clock net's wiring (spec @ck_wire) and has its own
# internal energy: the Liberty (tt 1.8 V) gives rise + fall internal energy of about 45 fJ a
# cycle into 0.05-0.16 pF with a 0.12 ns input.
set NFF 8
set EFF [expr {(16.2e-15 + 24.8e-15) + 1.8e-15*$VDD18*$VDD18}]
set NICG 2
set EICG [expr {(6.0e-15 + 19.7e-15) + 4.15e-15*$VDD18*$VDD18}]
set EGCLK 20e-15
set KP [expr {2**8}]
set PER [expr {$KP + 1 + 2 + 2}]
set ACT_A [expr {(1 + 2 + 2 + 1)/double($PER)}]
set ACT_B [expr {(1 + 2 + 2 + $KP/4)/double($PER)}]
set EGATED [expr {$ACT_A*(7*$EFF + $EGCLK) + $ACT_B*(6*$EFF + $EGCLK)}]
set CKW [dict get $pv::conditions ck_wire]
set ECKB [expr {45e-15 + $CKW*$VDD18*$VDD18}]
set ILOGIC [expr {($NFF*$EFF + $NICG*$EICG + $EGATED + $ECKB)*$F/$VDD18}]
say "  the control logic: %d flops clocked at f, %.0f fJ each a cycle (sky130_fd_sc_hd__dfrtp_1," $NFF [expr {$EFF*1e15}]
say "  Liberty at tt 1.8 V), %d clock gates, %.0f fJ each (dlclkp_1), the gated groups (7 flops %.1f %%" $NICG [expr {$EICG*1e15}] [expr {100*$ACT_A}]
say "  and 6 flops %.1f %% of the clocks) %.0f fJ, and its clock buffer with the net's wiring (%.0f fF)," [expr {100*$ACT_B}] [expr {$EGATED*1e15}] [expr {$CKW*1e15}]
say "  %.0f fJ a cycle: %.1f uA from VDD1V8 (without the gating, 21 flops: %.1f uA)" [expr {$ECKB*1e15}] [expr {$ILOGIC*1e6}] \
    [expr {(21*$EFF + $ECKB)*$F/$VDD18*1e6}]
say "supply current while regulating, the logic included: %.1f uA (requirements: <= 100 uA)" [expr {($IDD+$ILOGIC)*1e6}]
dict set PRED i_supply [expr {$IDD + $ILOGIC}]
dict set PRED i_logic $ILOGIC
# open loop at 9.0 V (pump_load: the self-clocked core, pumping all the time): efficiency
set CKB [expr {$F*[cin 1 2 $L5]*$VDD + $F*[cout 1 2]*$VDD}]
set IOL [expr {($N+1)*$I90 + $IRING + $CKB + $F*$QCYC}]
set EFFREL [expr {($N+1)*$I90/$IOL}]
say "open loop at 9.0 V: supply (N+1)*I + ring + f*Q = %.0f uA: current efficiency against the" [expr {$IOL*1e6}]
say "  ideal Dickson (N+1)*I/I_supply = %.2f" $EFFREL
dict set PRED eff_rel $EFFREL
set ETA [expr {$VHV*$ILOAD/($VDD*$IDD)}]
set ETAI [expr {$VHV/(($N+1)*$VDD)}]
say "efficiency while regulating %.1f %%, ideal Dickson limit Vout/((N+1)*VDD) = %.1f %%, ratio %.2f" [expr {$ETA*100}] [expr {$ETAI*100}] [expr {$ETA/$ETAI}]

sec "Start-up, ripple between rails"
# the rail charges CL, the HV reservoir and MID's reservoir (MID sits on its clamp, at
# alpha*HV + Vsg, from early in the ramp, so most of HV's rise charges Cmid too) through Rs; the diode drops
# are taken at the mean charging current; the control first holds the divider (N_INIT = 8
# clocks) and blanks (2) before it lets the pump run, and its synchroniser adds 2
set CTSU [expr {$CL + $CMIM*($P(cres_side)+$DWMIM)**2*0.5 + $CMIM*($P(cmid_side)+$DWMIM)**2*0.5}]
set TAU [expr {$RS*$CTSU}]
set TCTL [expr {12.0/$F}]
set TS 5e-6
for {set n 0} {$n < 20} {incr n} {
    set IM [expr {$ILOAD + $CTSU*0.9*$VHV/$TS}]
    set VI [expr {[vrail $IM] + $IM*$RS - $ILOAD*$RS}]   ;# Thevenin source with the drops at IM, less the load
    set TS [expr {$TAU*log($VI/($VI-0.9*$VHV))}]
}
set TS [expr {$TS + $TCTL}]
say "start-up to 8.1 V into 2 pF + HV and MID reservoirs (%.1f pF): Rs*C*ln(V/(V-8.1)) + 12 clocks of the" [expr {$CTSU*1e12}]
say "  control = %.2f us (requirements: <= 20 us; V = %.2f V with the drops at the mean current %.1f uA)" [expr {$TS*1e6}] $VI [expr {$IM*1e6}]
dict set PRED t_start $TS
set CT $CTR
set STEP [expr {($V0-$VHV)*$C/($N*$CT)}]
say "ripple of a gated pump: one cycle's charge (V0-V)*C/N into the rail capacitance:"
say "  %.0f mV at tt. The bang-bang loop adds its latency: comparator (about 40 ns) and 4 clocks" [expr {$STEP*1e3}]
say "  (synchroniser, registered run, clock gate) = %.0f ns, over which HV keeps falling (load) or" [expr {$TLAT*1e9}]
say "  rising (pump minus load): HV ripple ~ Tlat*Ipump/C = Tlat*(V0-V)/(Rs*C) = %.0f mV." [expr {$TLAT*($V0-$VHV)/($RS*$CT)*1e3}]
say "  The packet grows with V0 - V: at the fast, hot corner V0 is about 3.5 V higher: %.0f mV." [expr {($V0+3.5-$VHV)*$C/($N*$CT)*1e3}]
say "  That is HV's ripple. MID follows it through its reservoir (tied to HV), so it cancels in"
say "  HV-MID to first order. What remains: the share of HV's ripple that MID's own capacitance"
say "  to ground keeps from it (a few %% of it), and the clamp's current, which the ripple"
say "  modulates (its gate g moves by alpha of HV's ripple, MID by all of it): over a burst period T"
say "  about (T/8)/(Cmid*Vov/(2*I_s)) * (1-alpha) of HV's ripple, %.0f mV for T = 2.4 us and 0.36 V." \
    [expr {2.4e-6/8/$TAUM*(1-$ALPHA)*0.36*1e3}]
say "  The benches measure it."

sec "Reference settling at power-up"
# VREF's node: the mirror XM3 (a current source) into R2 + Q3, filtered by XCVR (both MIM layers
# in parallel) to VSS: one time constant C*(R2 + 1/gm(Q3)), the small-signal one of the settled
# cell. From zero (or from the start-up's overshoot, which the estimate leaves out, as it leaves
# out the PTAT loop's own settling) VREF enters a band d around its value after tau*ln(VREF/d).
# Sizes read from the generator's netlist.
set h [open [file join $root hvgen hvgen.spice]]; set hvtxt [read $h]; close $h
if {![regexp -line {^XCVR VREF VSS pv_cap_par side=(\S+)} $hvtxt -> CFSIDE]
    || ![regexp -line {^XR2 VREF e3 VSS sky130_fd_pr__res_xhigh_po w=(\S+) l=(\S+)} $hvtxt -> R2W R2L]} {
    error "hvgen/hvgen.spice: pv_bgr's XCVR or XR2 line not found"
}
set CF [expr {2*$CMIM*($CFSIDE + $DWMIM)**2}]
set R2 [expr {$RSHX*($R2L-0.0592)/($R2W-0.056) + 2*188.2/($R2W-0.056+1.41)}]
set TAUR [expr {$CF*($R2 + $VTH/$IPT)}]
set VREFD 1.18
set BAND [dict get $pv::conditions ref_band]
set TREF [expr {$TAUR*log($VREFD/$BAND)}]
say "VREF filter %.2f pF (XCVR, side %s um, two layers), R2 %.0f kohm (%s/%s um), 1/gm(Q3) %.1f kohm at Iptat %.2f uA:" \
    [expr {$CF*1e12}] $CFSIDE [expr {$R2/1e3}] $R2W $R2L [expr {$VTH/$IPT/1e3}] [expr {$IPT*1e6}]
say "  tau = %.2f us; into +-%.1f mV of %.2f V after tau*ln(VREF/d) = %.2f us (row t_ref: <= 10 us, EN's earliest rise)" \
    [expr {$TAUR*1e6}] [expr {$BAND*1e3}] $VREFD [expr {$TREF*1e6}]
dict set PRED t_ref $TREF

sec "HV's discharge after EN falls"
# pv_hvdis: the cascode XD1 (gate on MID) over the switch XD2 (gate ENB = VDD3V3), HV's capacitance
# to ground: the load, the HV reservoir (series stack), the MID reservoir (series stack between
# MID and HV: MID is held, an AC ground), the divider's top stack. When EN falls MID is still at
# its level (pv_midreg's clamp is switched off with EN), XD1 conducts hard and HV drags MID down through its reservoir until XDM (a diode from
# VDD3V3) holds MID at VDD3V3 - Vt: HV falls by about VMID - MIDH at once; then XD1 carries its
# saturation current at Vgs = MIDH - V(x) down to the band's 0.5 V. The bench drops EN with the
# supply at -10 % (hvgen_reg's last step): VDD3V3 2.97 V. VTNB: Vt of the hold diode with its body
# effect (a DC point of the kit model, 2/0.5 at 2 uA from 2.97 V: MID at 1.82 V), V(x) of XD2 1/1
# in triode at 0.16 V.
set VDDLO [expr {$VDD*0.9}]
set VTNB 1.15
set MIDH [expr {$VDDLO - $VTNB}]
set VX 0.16
set CHV [expr {$CL + $CMIM*($P(cres_side)+$DWMIM)**2*0.5 + $CMIM*($P(cmid_side)+$DWMIM)**2*0.5}]
if {[regexp -line {^XCT TAP HV pv_cap_ser side=(\S+)} $hvtxt -> CTSIDE]} { set CHV [expr {$CHV + $CMIM*($CTSIDE+$DWMIM)**2*0.5}] }
if {![regexp -line {^XD1 HV MID x VSS sky130_fd_pr__nfet_g5v0d10v5 w=(\S+) l=(\S+)} $hvtxt -> D1W D1L]} { error "hvgen/hvgen.spice: pv_hvdis's XD1 line not found" }
set ID1 [expr {[isq [expr {$IDN45*4.5*$D1W/$D1L}] $VTN0 [expr {$MIDH - $VX}] 5.0]}]
set HVSAFE [dict get $pv::conditions hv_safe]
set TDIS [expr {$CHV*($VHV - ($VMID - $MIDH) - $HVSAFE)/$ID1}]
say "HV's capacitance %.1f pF (load, HV and MID reservoirs, divider); MID held at VDD3V3 - Vt = %.2f V (VDD3V3 %.2f V)" \
    [expr {$CHV*1e12}] $MIDH $VDDLO
say "  HV falls by VMID - MIDH = %.2f V at once, then XD1 (%s/%s) carries %.1f uA at Vgs %.2f V:" [expr {$VMID-$MIDH}] $D1W $D1L [expr {$ID1*1e6}] [expr {$MIDH-$VX}]
say "  below %.1f V after C*(%.1f - %.2f - %.1f)/I = %.2f us (row t_hvdis: <= 5 us)" $HVSAFE $VHV [expr {$VMID-$MIDH}] $HVSAFE [expr {$TDIS*1e6}]
dict set PRED t_hvdis $TDIS

sec "Pump core area"
set fp [pv::footprint [pv::parse_files [file join $root pump pump_core.spice]] pv_pump_core]
say "netlist footprint estimate: MIM %.0f um^2 + transistors %.0f um^2 = %.4f mm^2 (requirements: <= 0.02 mm^2)" \
    [dict get $fp mim] [dict get $fp fet] [expr {[dict get $fp total]*1e-6}]

sec "The requirements' table: confirmed or revised"
foreach r $spec {
    if {[dict get $r kind] ne "req"} continue
    set lim "[expr {[dict get $r min] eq "" ? "-" : [dict get $r min]}] .. [expr {[dict get $r max] eq "" ? "-" : [dict get $r max]}] [dict get $r unit]"
    set why [dict get $r reason]
    say "  %-10s requirements: %-32s ours: %-20s %s" [dict get $r id] [dict get $r req] $lim \
        [expr {$why eq "" ? "confirmed" : "REVISED: $why"}]
}

# ---- predictions: build/analysis/predictions.txt, one line a row: '<row> <value in SI units>'
set PROWS {i_supply i_logic t_start mid_reg iout_90 f_clk eff_rel t_ref t_hvdis}
set outdir [file join $root build analysis]
file mkdir $outdir
set pf [file join $outdir predictions.txt]
set h [open $pf w]
foreach id $PROWS { puts $h [format "%s %.6g" $id [dict get $PRED $id]] }
close $h
sec "Predictions"
say "written to %s" [file join build analysis predictions.txt]

# ---- predicted vs simulated at tt 27 C (schematic runs only: full, short, typ, full_fast; each
# bench's figures from the first run that has them at tt_27)
set SIMTAG {}; set res {}
foreach tag {full short typ full_fast} {
    set r [pv::read_summary [file join $root build runs $tag summary.txt]]
    if {![dict exists $r tt_27]} continue
    dict for {b v} [dict get $r tt_27] {
        if {![dict exists $res tt_27 $b]} { dict set res tt_27 $b $v; if {$tag ni $SIMTAG} { lappend SIMTAG $tag } }
    }
}
if {$SIMTAG eq ""} {
    say "no simulated result yet (build/runs/full|short|typ|full_fast/summary.txt with a tt_27 column): nothing to compare"
} else {
    source [file join $root tools xcheck.tcl]
    set bands [dict get [xc::read_table] hand]
    sec "predicted vs simulated at tt 27 C (runs: [join $SIMTAG {, }])"
    say "  %-9s %12s %12s %8s %11s %s" row predicted simulated ratio band in/out
    set pumpnet [file join $root pump pump_core.spice]
    foreach id $PROWS {
        set p [dict get $PRED $id]
        set sim [pv::row_value [row $id] $res tt_27 $pumpnet]
        set band [expr {[dict exists $bands $id] ? "[dict get $bands $id lo]-[dict get $bands $id hi]" : "-"}]
        if {$sim eq "" || $sim == 0} {
            say "  %-9s %12.4g %12s %8s %11s %s" $id $p "-" "-" $band "not simulated"
            continue
        }
        set q [expr {$p/$sim}]
        if {![dict exists $bands $id]} { set io "no band" } else {
            set io [expr {$q >= [dict get $bands $id lo] && $q <= [dict get $bands $id hi] ? "in" : "OUT"}]
        }
        say "  %-9s %12.4g %12.4g %8.3f %11s %s" $id $p $sim $q $band $io
    }
}

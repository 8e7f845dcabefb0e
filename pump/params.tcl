# peakvolt pump core parameters: the single source for the netlist generator
# (pump/gen_pump.tcl), the hand analysis (analysis/hand_analysis.tcl) and,
# later, the layout scripts. Units: um for device sizes, fF/um^2 for MIM.

# Dickson stages (clocked nodes n1..nN); HV is rectified from nN. MID is the plate of the
# MID reservoir (between MID and HV), so that it follows HV's burst ripple (synchronised
# rails); the generator sets its DC level (pv_midreg in hvgen/hvgen.spice)
set P(stages)      8

# Stage capacitors: side (um) of each square MIM plate and the stacking.
# par = cap_mim_m3_1 and cap_mim_m3_2 in parallel (met3+met5 | met4), 4 fF/um^2,
#       allowed while the capacitor sees <= 5.0 V;
# ser = the two layers in series (met5 | met4 floating | met3), 1 fF/um^2,
#       each layer sees half the voltage (<= 10 V across the stack).
# Index i is the capacitor on node n(i).
set P(cap_side)    {14 14 18.6 18.6 18.6 18.6 18.6 18.6}
set P(cap_stack)   {par par ser ser ser ser ser ser}
# MID reservoir (on-chip), between MID and HV (met3 plate on HV). Series stack: each layer sees half of HV-MID (up to 5 V).
set P(cmid_side)   40
set P(cmid_stack)  ser
# HV reservoir (on-chip, to ground), in parallel with the user's load: it divides the
# charge packet of each pump cycle, hence the burst ripple of the regulated rail.
set P(cres_side)   62
set P(cres_stack)  ser

# Charge-transfer switch (Shin's CTS; the thesis 'Fully Integrated BiCMOS High-Voltage Driver
# Circuits for On-Chip RF-MEMS Switch Matrices', section 3.2.1 'Dickson Charge Pump'):
# main PMOS diode-connected, two PMOS that switch the n-well to the higher node.
set P(cts_w)       16
set P(cts_l)       0.5
set P(cts_nf)      2
set P(cts_bw)      1
set P(cts_bl)      0.5

# Clock generator on VDD3V3 with g5v0d10v5 devices.
# Ring: NAND(EN) + ring_inv inverters (odd total inversion). The long channel sets the
# frequency; the width only the charge each stage moves (a self-loaded stage's delay does not
# depend on it), so the widths are the kit's least (0.42 um) and twice that. From 1/2 um to
# 0.42/0.84 um the open-loop supply at 9.0 V fell by 11-12 uA (tt 27 C: 140 to 129 uA; ff -40 C:
# 174 to 163 uA) while f_clk moved from 26.0 to 25.6 MHz (tt 27 C), 18.6 to 17.4 MHz (ss 125 C)
# and 35.7 to 36.8 MHz (ff -40 C).
set P(ring_inv)    4
set P(ring_wn)     0.42
set P(ring_wp)     0.84
set P(ring_l)      4.5
# Gate sizes of the non-overlap NOR3 and the buffer chain into the stage caps.
set P(nor_wn)      1
set P(nor_wp)      3
set P(gate_l)      0.5
# driver chain: list of NMOS widths (PMOS = 2x) of CMOS inverters, odd count, then
# an all-NMOS output stage: pull-up NMOS (drain VDD3V3) and pull-down NMOS. The
# pull-up is a source follower, so the clock high level is VDD3V3 - Vtn (about 2.3 V):
# this bounds the reverse voltage across each transfer switch (2*Vclk - Vd) below
# the 5.5 V gate rating with margin, at the cost of gain per stage.
set P(drv_wn)      {1 3 10}
set P(drv_up)      30
set P(drv_dn)      15
set P(drv_l)       0.5

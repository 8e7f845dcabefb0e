* drv_lsflip: level-shifter flip margin (stand-alone pv_lshift), for corners and Monte Carlo
* Rails at the hard-to-flip extreme: HV 9.4 V, MID 4.4 V (HV-MID 5.0 V, strongest latch PMOS,
* lowest cascode gate). GP starts reset (INB pulse), then IN ramps 0 -> 1.8 V in 1 us (slow against the ns flip) with INB=0:
* v_flip_set = IN voltage where GP crosses (HV+MID)/2 downward. Then IN returns to 0 and INB ramps:
* v_flip_rst = INB voltage where GP crosses upward. flip_margin = 1.8 V - max of both (the logic
* swing left over); -1 when the shifter does not flip at all (planted fault).
* Static HV current is measured in both states (i_ls_set, i_ls_rst).
* After the stress lines: a second measurement for tools/xcheck.tcl (see there).
.include {ROOT}/driver/driver.spice
VHV hv 0 pwl(0 0 0.2u 0 2.2u 9.4)
VMID mid 0 pwl(0 0 0.2u 0 2.2u 4.4)
VDD vdd 0 pwl(0 0 2.5u 0 3u 1.8)
VIN in 0 pwl(0 0 5u 0 6u 1.8 20u 1.8 20.01u 0)
VINB inb 0 pwl(0 0 3u 0 3.5u 1.8 4u 1.8 4.01u 0 25u 0 26u 1.8)
XLS in inb gp gpb hv mid vdd 0 pv_lshift
* the output PMOS gate it drives in the switch cell (P1, w=4), drain at its cascode node level
XP1 a gp hv hv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
XPF a a mid hv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
.control
set num_threads=1
set noaskquit
tran 5n 37u
let vth = (9.4+4.4)/2
let vfs = 99
let vfr = 99
let tfs = 99
let tfr = 99
meas tran tfs when v(gp)=vth fall=1 td=5u
meas tran tfr when v(gp)=vth rise=1 td=25u
if tfs < 20u
  meas tran vfs find v(in) at=tfs
end
if tfr < 40u
  meas tran vfr find v(inb) at=tfr
end
let vfm = vfs
if vfr > vfm
  let vfm = vfr
end
let flip_margin = 1.8 - vfm
if vfm > 2
  let flip_margin = -1
end
meas tran i_ls_set avg i(vhv) from=17u to=19.5u
meas tran i_ls_rst avg i(vhv) from=36u to=37u
let i_ls_set = abs(i_ls_set)
let i_ls_rst = abs(i_ls_rst)
let i_ls = i_ls_set
if i_ls_rst > i_ls
  let i_ls = i_ls_rst
end
echo v_flip_set $&vfs > result.txt
echo v_flip_rst $&vfr >> result.txt
echo flip_margin $&flip_margin >> result.txt
echo i_ls $&i_ls >> result.txt
*@stress
* ---- second measurement (driver/bench/xcheck.tcl, evaluated in Tcl; nothing above depends on it)
* 1. the transient's waveforms (for the static current, averaged in Tcl over the last 2 us of
*    each held state).
* 2. trip levels by bisection on static input levels, with the static HV current at the DC
*    operating point of each state. Each trial is a transient of its own from a DC operating
*    point: the rails are held at their final values from t=0 and the latch is forced into one
*    state by the other input (set trip: reset by INB = 1.8 V; reset trip: set by IN = 1.8 V);
*    that input is released at 20-30 ns, the input under test steps to the trial level x at
*    100-110 ns and holds it for 2 us. Trial k of direction d (1 set, 2 reset) is written to
*    lsx<d>k<k>.txt; trial 0 is the full 1.8 V swing (no flip there: no further trials), trials
*    1..12 halve the bracket. Tcl reads the bracket (highest level that did not flip, lowest that
*    did) and the operating-point currents (t = 0) from those files.
set wr_singlescale
set wr_vecnames
wrdata lsf_tran.txt v(in) v(inb) v(gp) v(gpb) v(hv) v(mid) i(vhv)
* the bisection runs where a cross-check reads it: {XCHECK} is 1 in tools/run.tcl, 0 in the
* Monte Carlo of driver/mc.tcl (which holds the bench's own figures only)
if {XCHECK}
alter @vhv[pwl] = [ 0 9.4 1 9.4 ]
alter @vmid[pwl] = [ 0 4.4 1 4.4 ]
alter @vdd[pwl] = [ 0 1.8 1 1.8 ]
foreach xd 1 2
  set xlo = 0
  set xhi = 1.8
  set xx = 1.8
  set xk = 0
  while $xk lt 13
    if $xd = 1
      alter @vinb[pwl] = [ 0 1.8 20n 1.8 30n 0 ]
      alter @vin[pwl] = [ 0 0 100n 0 110n $xx ]
    else
      alter @vin[pwl] = [ 0 1.8 20n 1.8 30n 0 ]
      alter @vinb[pwl] = [ 0 0 100n 0 110n $xx ]
    end
    tran 5n 2.1u
    wrdata lsx{$xd}k{$xk}.txt v(in) v(inb) v(gp) v(gpb) v(hv) v(mid) i(vhv)
    let xg = v(gp)[length(v(gp))-1]
    let xm = (v(hv)[length(v(hv))-1] + v(mid)[length(v(mid))-1])/2
    let xf = xg lt xm
    if $xd = 2
      let xf = xg gt xm
    end
    if $xk = 0
      if xf = 0
        break
      end
    else
      if xf
        set xhi = $xx
      else
        set xlo = $xx
      end
    end
    let xn = ($xlo + $xhi)/2
    set xx = "$&xn"
    let xn = $xk + 1
    set xk = "$&xn"
    destroy
  end
end
end
.endc
.end

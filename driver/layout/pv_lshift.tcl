# pv_lshift: the stacked level shifter of the switch cell (driver/driver.spice, subckt pv_lshift).
# Every device size is read from that netlist (pv::devsizes); only spacings are typed here.
#
# Floor plan, bottom to top:
#   NMOS band   one p-tap ring (VSS) around the four NMOS, left to right XNIA XNCA XNCB XNIB;
#               at its right end the MID n-well (XPKB and XPKA side by side sharing their
#               drain strip, n-tap tie ring on MID) with its own p-tap guard ring (its left
#               bar stands between XNIB and the well, the other three bars are shared with
#               the band's ring). The MID well keeps the HV n-well spacing (2 um, nwell.8)
#               to the HV well above it.
#   HV band     one n-well at HV (n-tap tie ring on HV) holding the six HV-body PMOS in four
#               columns: XPFA | XPLA over XPCA | XPLB over XPCB | XPFB; closed by a p-tap
#               guard ring (VSS) whose bottom bar is the top bar of the NMOS band.
#   XCX         the series MIM stack (met3 = GP, met4 floating middle plate, met5 = HV) over the
#               HV band, its HV tap (via2..via4 stack) at its top right corner on the HV rail.
# Rails across the full width, for abutment: VDD1V8 (met2, top edge, over the top guard bar),
# HV (met2, over the HV tie ring's top bar), MID (met2, between the latch and clamp rows),
# VSS (met2, over the bottom guard bar). GP and GPB run on met2 lanes above the latch PMOS to
# pins at the right edge; IN and INB are the gate contacts of the input NMOS (met1, bottom).
# Every PMOS and NMOS has its gate contact on one side only (the side its gate is wired from).
# Geometry of the kit generator's g5v0d10v5 devices (guard 0, nf 1), from the diffusion:
#   source/drain strips at +-(l/2+0.145), diffusion half width l/2+0.29, gate contact (met1)
#   (l-0.04) wide, 0.205..0.435 (p) / 0.16..0.39 (n) beyond the diffusion, poly to 0.485 (p) /
#   0.44 (n) on the contact side and 0.13 on the other.
set pv::ports(pv_lshift) {IN INB GP GPB HV MID VDD1V8 VSS}
# extracted from a flattened copy (layout/build.tcl): extresist resolves the wiring's resistance
# on a flat cell, and the RC netlist a bench includes then holds no generator subcells
set pv::flatx(pv_lshift) 1

# diffusion half width, source/drain strip offset and gate contact half width of a device of length l
proc pv::ls_dx {l} { return [expr {$l/2.0 + 0.29}] }
proc pv::ls_sx {l} { return [expr {$l/2.0 + 0.145}] }
proc pv::ls_gh {l} { return [expr {($l - 0.04)/2.0}] }
# a value on the 0.005 um grid (rounded down)
proc pv::ls_grid {v} { return [expr {floor($v/0.005 + 1e-6)*0.005}] }
# a g5v0d10v5 device (kit generator) with its gate contact on one side only, t(op) or b(ottom),
# placed by the centre of its diffusion: the generator centres the cell's bounding box, which
# puts the diffusion centre 0.155 um (n) / 0.18 um (p) from the cell origin, away from the contact
proc pv::ls_mos {type side x yc w l} {
    set gen [expr {$type eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set off [expr {$type eq "n" ? 0.155 : 0.18}]
    if {$side eq "t"} {
        place [devdef $gen w $w l $l nf 1 guard 0 topc 1 botc 0] $x [expr {$yc + $off}]
    } else {
        place [devdef $gen w $w l $l nf 1 guard 0 topc 0 botc 1] $x [expr {$yc - $off}]
    }
}
# the four corners of a tap ring of pv::ring (outer box x1 y1 x2 y2, bar width wd < 0.57): a
# square tap with its contact, li, mcon and met1 in each corner. pv::ring's bars stop their
# contact strips 0.2 um short of the bar ends, which leaves a notch in the contact (and mcon)
# at each corner of a narrow ring; the squares fill it. Without the ring they are four small
# taps of their own, clean in both decks.
proc pv::ls_corners {t x1 y1 x2 y2 wd} {
    set diff [expr {$t eq "n" ? "mvnsubdiff" : "mvpsubdiff"}]
    set cont [expr {$t eq "n" ? "mvnsc" : "mvpsc"}]
    foreach {x y} [list $x1 $y1 [expr {$x2-$wd}] $y1 $x1 [expr {$y2-$wd}] [expr {$x2-$wd}] [expr {$y2-$wd}]] {
        set cx [expr {$x+$wd/2.0}]; set cy [expr {$y+$wd/2.0}]
        rect $diff $x $y [expr {$x+$wd}] [expr {$y+$wd}]
        rect $cont [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.085}] [expr {$cy+0.085}]
        rect li [expr {$cx-0.17}] [expr {$cy-0.17}] [expr {$cx+0.17}] [expr {$cy+0.17}]
        rect mcon [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.085}] [expr {$cy+0.085}]
        rect m1 [expr {$cx-0.2}] [expr {$cy-0.2}] [expr {$cx+0.2}] [expr {$cy+0.2}]
    }
}
# via2 (met2-met3) at x,y with its pads: met2 0.045 beyond the cut region along x, met3 0.5 um
# square (met3.6 minimum area)
proc pv::ls_v2 {x y} {
    rect m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc pv::make_pv_lshift {} {
    set d [pv::devsizes [file join $pv::root driver driver.spice] pv_lshift]
    foreach dev {xpla xplb xpca xpcb xpfa xpfb xpka xpkb xnca xncb xnia xnib} {
        set w($dev) [pv::dsz $d $dev w]
        set l($dev) [pv::dsz $d $dev l]
        set dx($dev) [ls_dx $l($dev)]
        set sx($dev) [ls_sx $l($dev)]
        set gh($dev) [ls_gh $l($dev)]
    }
    # the MIM stack's side (both capacitors of XCX have it)
    set side [pv::dsz $d xcx.xc1 w]
    set h [expr {$side/2.0}]

    # ---- spacings (um), from the kit's rules
    set tw 0.42    ;# tap bar width: licon 0.17 with 0.125 of tap either side
    set ent 0.33   ;# n-well over MV n-tap (diff/tap.19)
    set sgw 0.5    ;# p-tap guard bar to n-well edge (MV n-tap to p-tap 0.76 = 0.33 + 0.43)
    set sdt 0.27   ;# MV diffusion to tap (diff/tap.3)
    set snt 0.37   ;# MV n-diffusion to p-tap
    set sdd 0.30   ;# MV diffusion spacing (diff/tap.15a)
    set shv 2.0    ;# HV n-well to HV n-well (nwell.8): the HV and MID wells
    set spg 0.21   ;# poly spacing
    set slane 0.45 ;# pitch of the GP / GPB met2 lanes (via pads 0.26 high, via2 pad 0.28)

    # ---- widths. HV band: XPFA | XPLA/XPCA | XPLB/XPCB | XPFB inside the HV tie ring
    set d2 [expr {max($dx(xpla), $dx(xpca))}]
    set d3 [expr {max($dx(xplb), $dx(xpcb))}]
    set Whv [expr {2*($tw+$sgw+$ent+$tw+$sdt) + 2*$dx(xpfa) + $sdd + 2*$d2 + $sdd + 2*$d3 + $sdd + 2*$dx(xpfb)}]
    # NMOS band: four NMOS at minimum spacing, then the MID well with its guard
    # MID well: XPKB and XPKA side by side sharing their drain strip (MID)
    set WK [expr {2*($ent+$tw+$sdt) + $dx(xpkb) + $sx(xpkb) + $sx(xpka) + $dx(xpka)}]
    set sumN [expr {2*($dx(xnia)+$dx(xnca)+$dx(xncb)+$dx(xnib))}]
    set Wn [expr {$tw + $snt + $sumN + 3*$sdd + $snt + $tw + $sgw + $WK + $sgw + $tw}]
    # the MIM stack: the middle plate's met5 tab reaches h+3.45 left of the centre, the HV via
    # stack's met5 h+2.0 right of it
    set Wc [expr {2*$h + 5.45}]
    set W [tcl::mathfunc::max $Whv $Wn $Wc]

    # ---- heights of the HV band, from its tie ring's interior bottom (relative)
    # clamp row XPCA/XPCB at the bottom, gate contacts up to the MID rail
    set yC1 [expr {$sdt + max($w(xpca), $w(xpcb))}]
    set yMr [expr {$yC1 + 0.32}]
    # latch row XPLA/XPLB above it (clamp gate poly, poly spacing, latch poly end)
    set yL0 [expr {$yC1 + 0.485 + $spg + 0.13}]
    set ygpR [expr {$yL0 + $w(xplb) + 0.32}]
    set ygbR [expr {max($ygpR, $yL0 + $w(xpla) + 0.32) + $slane}]
    set yFt [expr {$sdt + max($w(xpfa), $w(xpfb))}]
    # interior top: floor diode gate contacts (poly contact 0.19 from the tie ring: licon.14),
    # the GPB lane's via, the latch gate contacts
    set IT [tcl::mathfunc::max [expr {$yFt + 0.595}] [expr {$ygbR + 0.26}] [expr {$yL0 + max($w(xpla),$w(xplb)) + 0.565}]]
    set Trel [expr {$IT + $tw + $ent + $sgw + $tw}]
    # HV rail (1 um) under the VDD1V8 strap (0.5 um at the top edge), 0.14 apart
    set yHVr [expr {$Trel - 0.5 - 0.14 - 0.5}]

    # ---- placement: the MIM stack's centre is the cell origin (pv::capstack draws it there)
    set x0 [expr {-($h + 3.45) - [ls_grid [expr {($W - $Wc)/2.0}]]}]
    set y0 [expr {-($yHVr - ($h + 1.6))}]
    set x1 [expr {$x0 + $W}]

    # HV band, absolute
    set nwx0 [expr {$x0 + $tw + $sgw}]
    set il [expr {$nwx0 + $ent + $tw}]
    set cFA [expr {$il + $sdt + $dx(xpfa)}]
    set c2 [expr {$cFA + $dx(xpfa) + $sdd + $d2}]
    set c3 [expr {$c2 + $d2 + $sdd + $d3}]
    set cFB [expr {$c3 + $d3 + $sdd + $dx(xpfb)}]
    set nwx1 [expr {$x1 - $tw - $sgw}]
    set ib $y0
    set it [expr {$y0 + $IT}]
    set nwy0 [expr {$ib - $tw - $ent}]
    set nwy1 [expr {$it + $tw + $ent}]
    set T [expr {$y0 + $Trel}]
    set yM [expr {$y0 + $yMr}]
    set yL [expr {$y0 + $yL0}]
    set ygp [expr {$y0 + $ygpR}]
    set ygb [expr {$y0 + $ygbR}]
    set yHV [expr {$y0 + $yHVr}]
    set yC0 [expr {$ib + $sdt}]
    # NMOS band, absolute
    set bt [expr {$nwy0 - $sgw - $tw}]
    set ky1 [expr {$nwy0 - $shv}]
    set ky0 [expr {$ky1 - 2*($ent+$tw) - $sdt - max($w(xpka),$w(xpkb)) - 0.595}]
    set wN [tcl::mathfunc::max $w(xnia) $w(xnca) $w(xncb) $w(xnib)]
    set bb [expr {min($ky0 - $sgw, $bt - (0.595 + $wN + 0.595))}]
    set B [expr {$bb - $tw}]
    # NMOS diffusion bottom: midway in its range (n-poly contacts 0.235 from the p-tap bars: licon.9 + psdm.5a)
    set yN0 [expr {$bb + [ls_grid [expr {(0.595 + ($bt - $bb - 0.595 - $wN))/2.0}]]}]
    set kx1 [expr {$x1 - $tw - $sgw}]
    set kx0 [expr {$kx1 - $WK}]
    set cKB [expr {$kx0 + $ent + $tw + $sdt + $dx(xpkb)}]
    set cKA [expr {$cKB + $sx(xpkb) + $sx(xpka)}]
    set xgL [expr {$kx0 - $sgw - $tw}]
    set g [ls_grid [expr {(($xgL - $snt) - ($x0 + $tw + $snt) - $sumN)/3.0}]]
    if {$g < $sdd} { error "pv_lshift: NMOS spacing $g < $sdd" }
    set cNIA [expr {$x0 + $tw + $snt + $dx(xnia)}]
    set cNCA [expr {$cNIA + $dx(xnia) + $g + $dx(xnca)}]
    set cNCB [expr {$cNCA + $dx(xnca) + $g + $dx(xncb)}]
    set cNIB [expr {$cNCB + $dx(xncb) + $g + $dx(xnib)}]
    # MID well: XPKB (left) and XPKA (right), gate contacts on top, diffusion bottoms aligned
    set yK0 [expr {$ky0 + $ent + $tw + $sdt}]
    set yK [expr {$yK0 + min($w(xpka),$w(xpkb))/2.0}]

    newcell pv_lshift

    # ================================================================ devices
    # HV-body PMOS (HV n-well)
    ls_mos p t $cFA [expr {$yC0 + $w(xpfa)/2.0}] $w(xpfa) $l(xpfa)
    ls_mos p t $c2 [expr {$yL + $w(xpla)/2.0}] $w(xpla) $l(xpla)
    ls_mos p t $c2 [expr {$yC0 + $w(xpca)/2.0}] $w(xpca) $l(xpca)
    ls_mos p t $c3 [expr {$yL + $w(xplb)/2.0}] $w(xplb) $l(xplb)
    ls_mos p t $c3 [expr {$yC0 + $w(xpcb)/2.0}] $w(xpcb) $l(xpcb)
    ls_mos p t $cFB [expr {$yC0 + $w(xpfb)/2.0}] $w(xpfb) $l(xpfb)
    # cascode-source clamps (MID n-well)
    ls_mos p t $cKA [expr {$yK0 + $w(xpka)/2.0}] $w(xpka) $l(xpka)
    ls_mos p t $cKB [expr {$yK0 + $w(xpkb)/2.0}] $w(xpkb) $l(xpkb)
    # NMOS (substrate): input devices contacted below (IN, INB), cascodes above (MID)
    ls_mos n b $cNIA [expr {$yN0 + $w(xnia)/2.0}] $w(xnia) $l(xnia)
    ls_mos n t $cNCA [expr {$yN0 + $w(xnca)/2.0}] $w(xnca) $l(xnca)
    ls_mos n t $cNCB [expr {$yN0 + $w(xncb)/2.0}] $w(xncb) $l(xncb)
    ls_mos n b $cNIB [expr {$yN0 + $w(xnib)/2.0}] $w(xnib) $l(xnib)
    # the series MIM stack XCX, centred on the origin
    capstack $side

    # ================================================================ wells and rings
    # HV n-well (one rectangle) and its n-tap tie ring on HV
    rect nwell $nwx0 $nwy0 $nwx1 $nwy1
    ring n [expr {$nwx0+$ent}] [expr {$nwy0+$ent}] [expr {$nwx1-$ent}] [expr {$nwy1-$ent}] $tw
    ls_corners n [expr {$nwx0+$ent}] [expr {$nwy0+$ent}] [expr {$nwx1-$ent}] [expr {$nwy1-$ent}] $tw
    # HV well's p-tap guard ring (VSS); its bottom bar is the NMOS band's top bar
    ring p $x0 $bt $x1 $T $tw
    ls_corners p $x0 $bt $x1 $T $tw
    # NMOS band's p-tap ring (VSS) around the four NMOS and the MID well
    ring p $x0 $B $x1 [expr {$bt+$tw}] $tw
    ls_corners p $x0 $B $x1 [expr {$bt+$tw}] $tw
    # MID n-well (one rectangle) and its n-tap tie ring on MID
    rect nwell $kx0 $ky0 $kx1 $ky1
    ring n [expr {$kx0+$ent}] [expr {$ky0+$ent}] [expr {$kx1-$ent}] [expr {$ky1-$ent}] $tw
    ls_corners n [expr {$kx0+$ent}] [expr {$ky0+$ent}] [expr {$kx1-$ent}] [expr {$ky1-$ent}] $tw
    # MID well's p-tap guard ring (VSS): left bar beside XNIB, the others shared with the band
    ring p $xgL $B $x1 [expr {$bt+$tw}] $tw
    ls_corners p $xgL $B $x1 [expr {$bt+$tw}] $tw

    # ================================================================ rails (full width)
    # VDD1V8: passes through (no device here); via2 to a met3 pad so that it is not floating met2
    rect m2 $x0 [expr {$T-0.5}] $x1 $T
    ls_v2 [expr {$x0+1.0}] [expr {$T-0.25}]
    # HV rail on the HV tie ring's top bar
    rect m2 $x0 [expr {$yHV-0.5}] $x1 [expr {$yHV+0.5}]
    # MID rail across the HV well, between the clamp and latch rows
    rect m2 $x0 [expr {$yM-0.25}] $x1 [expr {$yM+0.25}]
    # VSS rail on the bottom guard bar
    rect m2 $x0 $B $x1 [expr {$B+1.0}]

    # ================================================================ routing
    set yPFA [expr {$yC0 + $w(xpfa)}]
    set yPFB [expr {$yC0 + $w(xpfb)}]
    # ---- HV: latch sources (XPLA right strip, XPLB left strip) up to the tie ring; ring to rail
    rect m1 [expr {$c2+$sx(xpla)-0.115}] $yL [expr {$c3-$sx(xplb)+0.115}] [expr {$yL+min($w(xpla),$w(xplb))}]
    rect m1 [expr {$c2+$gh(xpla)+0.2}] [expr {$yL+0.1}] [expr {$c3-$gh(xplb)-0.2}] [expr {$it+0.21}]
    foreach xv [list [expr {$il+0.5}] [ls_grid [expr {($c2+$c3)/2.0}]] [expr {$nwx1-$ent-$tw-0.5}]] {
        v1 $xv [expr {$it+$tw/2.0}] h
    }
    # HV: met5 top plate of XCX to the rail (met5 tab, via4/via3/via2 stack at its top right)
    set vx [expr {$h+1.29}]; set vy [expr {$h+1.6}]
    rect m5 [expr {$h-1.93}] [expr {$h+0.71}] [expr {$h+2.0}] [expr {$h+2.31}]
    rect m5 [expr {$h-1.93}] [expr {$h-1.0}] [expr {$h-0.33}] [expr {$h+2.31}]
    rect m4 [expr {$vx-0.59}] [expr {$vy-0.59}] [expr {$vx+0.59}] [expr {$vy+0.59}]
    rect m3 [expr {$vx-0.25}] [expr {$vy-0.25}] [expr {$vx+0.25}] [expr {$vy+0.25}]
    via m2 m5 $vx $vy
    # ---- GP: XPFA drain and gate, XPLA drain, XPCA source, XPLB gate, XCX met3, pin at the right edge
    rect m1 [expr {$cFA+$sx(xpfa)-0.115}] $yL [expr {$c2-$sx(xpla)+0.115}] [expr {$yL+$w(xpla)}]
    rect m1 [expr {$cFA+$sx(xpfa)-0.115}] $yC0 [expr {$c2-$sx(xpca)+0.115}] [expr {$yC0+$w(xpca)}]
    rect m1 [expr {$cFA-$gh(xpfa)}] [expr {$yPFA+0.205}] [expr {$cFA+$sx(xpfa)+0.115}] [expr {$yPFA+0.435}]
    rect m1 [expr {$cFA+$sx(xpfa)-0.115}] [expr {$yPFA-0.2}] [expr {$cFA+$sx(xpfa)+0.115}] [expr {$yPFA+0.435}]
    v1 [expr {$cFA+$sx(xpfa)}] $ygp h
    v1 $c3 $ygp h
    rect m2 [expr {$cFA+$sx(xpfa)-0.16}] [expr {$ygp-0.13}] $x1 [expr {$ygp+0.13}]
    ls_v2 [expr {$h+0.55}] $ygp
    # ---- GPB: XPFB drain and gate, XPLB drain, XPCB source, XPLA gate, pin at the right edge
    rect m1 [expr {$c3+$sx(xplb)-0.115}] $yL [expr {$cFB-$sx(xpfb)+0.115}] [expr {$yL+$w(xplb)}]
    rect m1 [expr {$c3+$sx(xpcb)-0.115}] $yC0 [expr {$cFB-$sx(xpfb)+0.115}] [expr {$yC0+$w(xpcb)}]
    rect m1 [expr {$cFB-$sx(xpfb)-0.115}] [expr {$yPFB+0.205}] [expr {$cFB+$gh(xpfb)}] [expr {$yPFB+0.435}]
    rect m1 [expr {$cFB-$sx(xpfb)-0.115}] [expr {$yPFB-0.2}] [expr {$cFB-$sx(xpfb)+0.115}] [expr {$yPFB+0.435}]
    v1 [expr {$cFB-$sx(xpfb)}] $ygb h
    rect m1 [expr {$c2-0.13}] [expr {$yL+$w(xpla)+0.32}] [expr {$c2+0.13}] [expr {$ygb+0.13}]
    v1 $c2 $ygb h
    rect m2 [expr {$c2-0.16}] [expr {$ygb-0.13}] $x1 [expr {$ygb+0.13}]
    # ---- MID: floor diode sources, clamp gates on the rail; rail down to the MID well and the cascode gates
    v1 [expr {$cFA-$sx(xpfa)}] $yM
    v1 [expr {$cFB+$sx(xpfb)}] $yM
    v1 $c2 [expr {$yC0+$w(xpca)+0.32}] h
    v1 $c3 [expr {$yC0+$w(xpcb)+0.32}] h
    set xmv [expr {$kx1-$ent-$tw/2.0}]
    set ymt [expr {$ky1-$ent-$tw/2.0}]
    rect m2 [expr {$xmv-0.13}] $ymt [expr {$xmv+0.13}] $yM
    v1 $xmv $ymt h
    # MID: cascode gate contacts joined over XNCB and XNIB, via at the end, met2 to the MID drop
    set ygc [expr {$yN0 + max($w(xnca),$w(xncb)) + 0.275}]
    set xge [expr {$xgL + 0.01 - 0.14}]
    rect m1 [expr {$cNCA-$gh(xnca)}] [expr {$ygc-0.115}] $xge [expr {$ygc+0.115}]
    v1 [expr {$xge-0.16}] $ygc h
    rect m2 [expr {$xge-0.32}] [expr {$ygc-0.13}] [expr {$xmv+0.13}] [expr {$ygc+0.13}]
    # MID: clamp diodes XPKB/XPKA: gate contacts and their shared drain strip up to the tie ring
    set kst [expr {$cKB+$sx(xpkb)}]
    set yKt [expr {$yK0 + min($w(xpka),$w(xpkb))}]
    rect m1 [expr {$cKB-$gh(xpkb)}] [expr {$yKt+0.205}] [expr {$cKA+$gh(xpka)}] [expr {$yKt+0.435}]
    rect m1 [expr {$kst-0.2}] [expr {$yKt-0.1}] [expr {$kst+0.2}] [expr {$ky1-$ent-$tw+0.1}]
    # ---- za: XPCA drain down to XNCA drain (met2, jog at yj1)
    set xzh [expr {$c2+$sx(xpca)}]
    set xzn [expr {$cNCA+$sx(xnca)}]
    set yzc [expr {$yC0+$w(xpca)/2.0}]
    set yzn [expr {$yN0+$w(xnca)-0.3}]
    set yj1 [expr {$nwy0-$sgw/2.0}]
    v1 $xzh $yzc
    netname za m2 $xzh $yzc
    rect m2 [expr {$xzh-0.13}] [expr {$yj1-0.13}] [expr {$xzh+0.13}] $yzc
    rect m2 [expr {min($xzh,$xzn)-0.13}] [expr {$yj1-0.13}] [expr {max($xzh,$xzn)+0.13}] [expr {$yj1+0.13}]
    rect m2 [expr {$xzn-0.13}] $yzn [expr {$xzn+0.13}] [expr {$yj1+0.13}]
    v1 $xzn $yzn
    # ---- zb: XPCB drain down to XNCB drain (met2, jog at yj2, below za's)
    set xbh [expr {$c3-$sx(xpcb)}]
    set xbn [expr {$cNCB-$sx(xncb)}]
    set ybc [expr {$yC0+$w(xpcb)/2.0}]
    set ybn [expr {$yN0+$w(xncb)-0.3}]
    set yj2 [expr {$bt+$tw/2.0}]
    v1 $xbh $ybc
    netname zb m2 $xbh $ybc
    rect m2 [expr {$xbh-0.13}] [expr {$yj2-0.13}] [expr {$xbh+0.13}] $ybc
    rect m2 [expr {min($xbh,$xbn)-0.13}] [expr {$yj2-0.13}] [expr {max($xbh,$xbn)+0.13}] [expr {$yj2+0.13}]
    rect m2 [expr {$xbn-0.13}] $ybn [expr {$xbn+0.13}] [expr {$yj2+0.13}]
    v1 $xbn $ybn
    # ---- sa: XNIA drain to XNCA source (met1); on met2 over the MID well to XPKA source
    rect m1 [expr {$cNIA+$sx(xnia)-0.1}] [expr {$yN0+0.6}] [expr {$cNCA-$sx(xnca)+0.1}] [expr {$yN0+1.4}]
    netname sa m1 [expr {$cNCA-$sx(xnca)}] [expr {$yN0+1.0}]
    set ysa [ls_grid [expr {($yK + 0.4 + $yN0 + $w(xnca) - 0.73)/2.0}]]
    set xka [expr {$cKA+$sx(xpka)}]
    v1 [expr {$cNCA-$sx(xnca)}] $ysa
    rect m2 [expr {$cNCA-$sx(xnca)-0.13}] [expr {$ysa-0.13}] [expr {$xka+0.13}] [expr {$ysa+0.13}]
    rect m2 [expr {$xka-0.13}] $yK [expr {$xka+0.13}] [expr {$ysa+0.13}]
    v1 $xka $yK
    # ---- sb: XNIB drain to XNCB source (met1), on met2 to XPKB source
    rect m1 [expr {$cNCB+$sx(xncb)-0.1}] [expr {$yN0+0.6}] [expr {$cNIB-$sx(xnib)+0.1}] [expr {$yN0+1.4}]
    netname sb m1 [expr {$cNCB+$sx(xncb)}] [expr {$yN0+1.0}]
    v1 [expr {$cNCB+$sx(xncb)}] $yK
    rect m2 [expr {$cNCB+$sx(xncb)-0.13}] [expr {$yK-0.13}] [expr {$cKB-$sx(xpkb)+0.13}] [expr {$yK+0.13}]
    v1 [expr {$cKB-$sx(xpkb)}] $yK
    # ---- VSS: input NMOS sources to the guard bars; guard ring to the rail
    rect m1 [expr {$x0+0.3}] [expr {$yN0+2.0}] [expr {$cNIA-$sx(xnia)+0.1}] [expr {$yN0+2.6}]
    rect m1 [expr {$cNIB+$sx(xnib)-0.1}] [expr {$yN0+2.0}] [expr {$xgL+0.2}] [expr {$yN0+2.6}]
    foreach xv [list [expr {$x0+1.0}] [ls_grid [expr {($x0+$x1)/2.0}]] [expr {$x1-1.0}]] {
        v1 $xv [expr {$B+$tw/2.0}] h
    }

    # ================================================================ pins (port order)
    set yin [expr {$yN0 - 0.39}]
    pin IN m1 [expr {$cNIA-$gh(xnia)}] $yin [expr {$cNIA+$gh(xnia)}] [expr {$yin+0.23}]
    pin INB m1 [expr {$cNIB-$gh(xnib)}] $yin [expr {$cNIB+$gh(xnib)}] [expr {$yin+0.23}]
    pin GP m2 [expr {$x1-0.5}] [expr {$ygp-0.13}] $x1 [expr {$ygp+0.13}]
    pin GPB m2 [expr {$x1-0.5}] [expr {$ygb-0.13}] $x1 [expr {$ygb+0.13}]
    pin HV m2 $x0 [expr {$yHV-0.5}] [expr {$x0+0.6}] [expr {$yHV+0.5}]
    pin MID m2 $x0 [expr {$yM-0.25}] [expr {$x0+0.6}] [expr {$yM+0.25}]
    pin VDD1V8 m2 [expr {$x0+0.1}] [expr {$T-0.5}] [expr {$x0+0.6}] $T
    pin VSS m2 $x0 $B [expr {$x0+0.6}] [expr {$B+1.0}]
    return pv_lshift
}

# pv_cap_ser: cap_mim_m3_1 and cap_mim_m3_2 stacked in series.
# node = met5 (m3_2 top), mid = met4 (floating, shared plate), clk = met3 (m3_1 bottom).
# Both capacitors are the kit generators; m3_2 is rotated 180 degrees so that its
# bottom-plate contact strip lies opposite the m3_1 bottom-plate strip (met4).
proc pv::capstack {side} {
    set mx [expr {max(70.0, $side+1)}]
    set c1 [devdef sky130_fd_pr__cap_mim_m3_1 w $side l $side wmax $mx lmax $mx]
    set c2 [devdef sky130_fd_pr__cap_mim_m3_2 w $side l $side wmax $mx lmax $mx]
    # capm centre of m3_1 sits at x=-0.73 of its cell, capm2 of m3_2 at x=-1.345;
    # capm2 is set 0.25 um left so it keeps 1.34 um (cap2m.11) from the met4 strip
    place $c1 0.73 0
    place $c2 -1.595 0 180
    return [expr {$side/2.0}]
}
proc pv::make_cap_ser {name side} {
    newcell $name
    set h [capstack $side]
    # node: met5 top plate of m3_2
    pin node m5 [expr {-$h+1}] [expr {-1.0}] [expr {$h-1}] 1.0
    # clk: met3 bottom plate of m3_1 (its contact strip region on the right)
    pin clk m3 [expr {$h+0.3}] -1.0 [expr {$h+1.0}] 1.0
    return $name
}

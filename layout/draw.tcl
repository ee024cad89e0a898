proc on_grid {v} { expr {round($v * 200.0) / 200.0} }
proc rect {layer x0 y0 x1 y1} {
  box values [on_grid [expr {min($x0,$x1)}]]um [on_grid [expr {min($y0,$y1)}]]um \
    [on_grid [expr {max($x0,$x1)}]]um [on_grid [expr {max($y0,$y1)}]]um
  paint $layer
}
# a via and its metals, as the kit's via procs draw them: {cut half-size, lower half-sizes, upper half-sizes}
# via1 0.02 over its least size: Magic puts cuts on a 10 nm grid and drops one that has no room
array set vias {
  via1 {0.14  m1 0.19 0.14   m2 0.14 0.19}
  via2 {0.16  m2 0.16 0.21   m3 0.21 0.185}
  via3 {0.2   m3 0.25 0.2    m4 0.205 0.205}
  via4 {0.6   m4 0.6 0.6     m5 0.8 0.8}
}
proc via {type x y} {
  lassign $::vias($type) h lo lx ly up ux uy
  rect $lo [expr {$x-$lx}] [expr {$y-$ly}] [expr {$x+$lx}] [expr {$y+$ly}]
  rect $up [expr {$x-$ux}] [expr {$y-$uy}] [expr {$x+$ux}] [expr {$y+$uy}]
  rect $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# an nx by ny array of vias about (x, y), cut pitch p
proc vias {type x y nx ny p} {
  for {set a 0} {$a < $nx} {incr a} {
    for {set b 0} {$b < $ny} {incr b} {
      via $type [expr {$x + ($a - ($nx - 1) / 2.0) * $p}] [expr {$y + ($b - ($ny - 1) / 2.0) * $p}]
    }
  }
}
proc place {def x y {name ""}} {
  box values 0 0 0 0
  set inst [getcell $def child 0 0 parent [on_grid $x]um [on_grid $y]um]
  if {$name ne ""} { select cell $inst; identify $name; set inst $name }
  return $inst
}
# a generator's cell, made once for each parameter set
proc generated {device args} {
  set key [list $device {*}$args]
  if {![info exists ::made($key)]} {
    box values 0 0 0 0
    magic::gencell sky130::$device made {*}$args
    set ::made($key) [instance list celldef made]
    select cell made
    delete
  }
  return $::made($key)
}
proc defsize {def} {
  set inst [place $def 0 0]
  select cell $inst
  lassign [box values] x0 y0 x1 y1
  delete
  set s [cif scale out]
  return [list [expr {($x1 - $x0) * $s / 2.0}] [expr {($y1 - $y0) * $s / 2.0}]]
}

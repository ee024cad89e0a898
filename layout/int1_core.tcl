source [file join [file dirname [info script]] draw.tcl]

# sizes, from design/ota.sch and design/int1_array.sch
# name model W L nf drain gate source body
set devices {
  MBN   nfet_01v8     8     1    1  ibn   ibn   vss  vss
  MSF   nfet_01v8     8     1    1  vbs   ibn   vss  vss
  MTN   nfet_01v8     384   1    48 tn    ibn   vss  vss
  MRN3  nfet_01v8     8     1    1  vrn   ibn   vss  vss
  MRP0  nfet_01v8     8     1    1  gdp   ibn   vss  vss
  MBPTp nfet_01v8     64    1    8  bptp  ibn   vss  vss
  MBPTn nfet_01v8     64    1    8  bptn  ibn   vss  vss
  MRN1  nfet_01v8     1     2.5  1  gdn   gdn   vss  vss
  MRN2  nfet_01v8     20    1    2  vdd   gdn   vrn  vss
  MBP1p nfet_01v8     10    1    2  bpdp  vrp   bptp vss
  MBP2p nfet_01v8     10    1    2  gpbp  fpp   bptp vss
  MBP1n nfet_01v8     10    1    2  bpdn  vrp   bptn vss
  MBP2n nfet_01v8     10    1    2  gpbn  fpn   bptn vss
  MCD   nfet_01v8_lvt 2.8   2.5  1  vbcm  vbcm  vss  vss
  MN1   nfet_01v8_lvt 480   0.35 48 fpn   inp   tn   vss
  MN2   nfet_01v8_lvt 480   0.35 48 fpp   inn   tn   vss
  MCNP  nfet_01v8_lvt 126   0.35 14 outp  gnp   fnp  vss
  MCNN  nfet_01v8_lvt 126   0.35 14 outn  gnn   fnn  vss
  MKP   nfet_01v8_lvt 60    2.5  6  fnp   cmc   vss  vss
  MKN   nfet_01v8_lvt 60    2.5  6  fnn   cmc   vss  vss
  MBN3p nfet_01v8_lvt 4     1    1  bndp  bndp  vss  vss
  MBN4p nfet_01v8_lvt 4     1    1  gnbp  bndp  vss  vss
  MBN3n nfet_01v8_lvt 4     1    1  bndn  bndn  vss  vss
  MBN4n nfet_01v8_lvt 4     1    1  gnbn  bndn  vss  vss
  MSD   pfet_01v8     9.6   1    1  vbs   vbs   vdd  vdd
  MSP   pfet_01v8     364.8 1    38 fpp   vbs   vdd  vdd
  MSN   pfet_01v8     364.8 1    38 fpn   vbs   vdd  vdd
  MRP1  pfet_01v8     6     2    1  gdp   gdp   vdd  vdd
  MRP2  pfet_01v8     40    1    4  vss   gdp   vrp  vrp
  MBN1p pfet_01v8     10    0.5  2  bndp  vrn   bntp vdd
  MBN2p pfet_01v8     10    0.5  2  gnbp  fnp   bntp vdd
  MBN1n pfet_01v8     10    0.5  2  bndn  vrn   bntn vdd
  MBN2n pfet_01v8     10    0.5  2  gnbn  fnn   bntn vdd
  MBP   pfet_01v8_lvt 20    2    2  ibp   ibp   vdd  vdd
  MCF   pfet_01v8_lvt 20    2    2  vbcm  ibp   vdd  vdd
  MTP   pfet_01v8_lvt 400   2    40 tp    ibp   vdd  vdd
  MRN0  pfet_01v8_lvt 20    2    2  gdn   ibp   vdd  vdd
  MRP3  pfet_01v8_lvt 20    2    2  vrp   ibp   vdd  vdd
  MBNTp pfet_01v8_lvt 160   2    16 bntp  ibp   vdd  vdd
  MBNTn pfet_01v8_lvt 160   2    16 bntn  ibp   vdd  vdd
  MP1   pfet_01v8_lvt 300   0.5  30 fnn   inp   tp   tp
  MP2   pfet_01v8_lvt 300   0.5  30 fnp   inn   tp   tp
  MCPP  pfet_01v8_lvt 360   0.42 36 outp  gpp   fpp  vdd
  MCPN  pfet_01v8_lvt 360   0.42 36 outn  gpn   fpn  vdd
  MBP3p pfet_01v8_lvt 16    1    2  bpdp  bpdp  vdd  vdd
  MBP4p pfet_01v8_lvt 16    1    2  gpbp  bpdp  vdd  vdd
  MBP3n pfet_01v8_lvt 16    1    2  bpdn  bpdn  vdd  vdd
  MBP4n pfet_01v8_lvt 16    1    2  gpbn  bpdn  vdd  vdd
}
# res_high_po: name W L top bottom
# hazard: Magic reads a 0.5 um body back from GDS as 0.34 um, under its 0.35 um rule; 0.51 passes
set resistors {
  RGPp 2.85 0.51 gpbp gpp
  RGNp 2.85 0.51 gnbp gnp
  RGNn 2.85 0.51 gnbn gnn
  RGPn 2.85 0.51 gpbn gpn
}
# cap_mim_m3_1 units: side of a unit, units a side; Cg is one small unit a side; the ota's output
# load is cc_units of cc_unit a side
set cap_unit 15.6
set cs1_units 8
set cf1_units 20
set cg_unit 3.36
set cc_unit 22
set cc_units 4
# the array's core columns, F for Cf1 and S for Cs1 (a1 = 2/5, so rows = cs1_units)
set columns {F F S F S F F}

# ota floorplan: two stacks of rows (pmos, nmos) with the trunks between them, top row first;
# a row is a list of segments {model L fingers}, one diffusion each
# fingers: a start net then devices' names, one a finger (. a dummy shorted to the net beside it),
# (A* all of A's fingers, A*n n of them), or units DEVICES ROW NROWS: matched devices in two-finger
# units about their shared source, this row's share of them, dummies at both ends
# the boosters, cascodes and gate stoppers sit level at the top, where their small nodes stay short
set stacks {
 {
  {{pfet_01v8 0.5 units {MBN1p MBN2p} 0 1} {pfet_01v8_lvt 1 bpdp MBP3p MBP4p MBP4p MBP3p}
   {pfet_01v8_lvt 0.42 outp MCPP*} {pfet_01v8_lvt 0.42 outn MCPN*}
   {pfet_01v8_lvt 1 bpdn MBP3n MBP4n MBP4n MBP3n} {pfet_01v8 0.5 units {MBN2n MBN1n} 0 1}}
  {{pfet_01v8 1 units {MSP MSN} 0 2} {pfet_01v8 1 vbs MSD}}
  {{pfet_01v8 1 units {MSP MSN} 1 2}}
  {{pfet_01v8_lvt 0.5 units {MP1 MP2} 0 2}}
  {{pfet_01v8_lvt 0.5 units {MP1 MP2} 1 2}}
  {{pfet_01v8_lvt 2 units {MBNTp MBNTn MTP MRN0 MRP3 MBP MCF} 0 3}}
  {{pfet_01v8_lvt 2 units {MBNTp MBNTn MTP MRN0 MRP3 MBP MCF} 1 3} {pfet_01v8 2 gdp MRP1}}
  {{pfet_01v8_lvt 2 units {MBNTp MBNTn MTP MRN0 MRP3 MBP MCF} 2 3} {pfet_01v8 1 vrp MRP2*}}
 } {
  {{nfet_01v8 1 bpdp MBP1p MBP2p MBP2p MBP1p} {nfet_01v8_lvt 1 bndp MBN3p MBN4p}
   {nfet_01v8_lvt 0.35 outp MCNP*} {nfet_01v8_lvt 0.35 fnn MCNN*}
   {nfet_01v8_lvt 1 gnbn MBN4n MBN3n} {nfet_01v8 1 bpdn MBP1n MBP2n MBP2n MBP1n}}
  {{nfet_01v8 1 vrn MRN2*} {nfet_01v8 2.5 gdn MRN1} {nfet_01v8_lvt 2.5 vbcm MCD} resistors}
  {{nfet_01v8_lvt 2.5 units {MKP MKN} 0 2}}
  {{nfet_01v8_lvt 2.5 units {MKP MKN} 1 2}}
  {{nfet_01v8_lvt 0.35 units {MN1 MN2} 0 2}}
  {{nfet_01v8_lvt 0.35 units {MN1 MN2} 1 2}}
  {{nfet_01v8 1 ibn MBN MSF} {nfet_01v8 1 units {MTN MBPTp MBPTn} 0 2}}
  {{nfet_01v8 1 units {MTN MBPTp MBPTn} 1 2} {nfet_01v8 1 vrn MRN3 MRP0}}
 }
}
# nets of the trunks, left to right; halves of a pair apart, inputs away from outputs
set trunks {vdd bntp bntn bndp bndn vbs gdp vrp gpbp gnbp gpbn gnbn gpp gnp gpn gnn fpp tp fpn
  outp inn vss inp outn fnp tn fnn ibp vbcm gdn ibn vrn cmc bptp bptn bpdp bpdn}
set ports {vdd vss inp inn outp outn cmc vbcm ibn ibp}
set probes {tn tp gnp gnbp gpp gpbp fpp fpn fnp fnn}

foreach {n m w l nf d g s b} $devices { dict set dev $n [list $m $w $l $nf $d $g $s $b] }
proc field {name key} { lindex [dict get $::dev $name] [lsearch {model w l nf d g s b} $key] }
# fingers of a segment
# units of each matched device in this row, two-finger units, split evenly over the rows
proc matched {devs row nrows} {
  set share {}; set i 0
  foreach d $devs {
    set u [expr {[field $d nf] / 2}]
    if {[field $d nf] % 2} { error "$d: units need an even nf" }
    dict set share $d [expr {$u / $nrows + (($row + $i) % $nrows < $u % $nrows)}]
    incr i
  }
  # the complement of a pair in the second row: its round robin starts with the other device
  set order [concat [lrange $devs $row end] [lrange $devs 0 [expr {$row - 1}]]]
  set left {}; set centre {}; set pairs {}
  foreach d $order {
    dict set pairs $d [expr {[dict get $share $d] / 2}]
    if {[dict get $share $d] % 2} { lappend centre $d }
  }
  while {[::tcl::mathop::+ {*}[dict values $pairs]] > 0} {
    foreach d $order { if {[dict get $pairs $d] > 0} { lappend left $d; dict incr pairs $d -1 } }
  }
  set source [field [lindex $devs 0] s]
  set fingers [list $source . .]
  foreach d [concat $left $centre [lreverse $left]] {
    if {[field $d s] ne $source} { error "$d does not share the source $source" }
    lappend fingers $d $d
  }
  return [concat $fingers . .]
}
# expand A* (all its nf fingers), A*n and units, check models and lengths: {start finger...}
proc fingers {model L spec} {
  if {[lindex $spec 0] eq "units"} { set spec [matched {*}[lrange $spec 1 end]] }
  set out [lindex $spec 0]
  foreach f [lrange $spec 1 end] {
    lassign [split $f *] d n
    if {$n eq ""} { set n [expr {[string first * $f] >= 0 ? [field $d nf] : 1}] }
    if {$d ne "."} {
      if {[field $d model] ne $model || [field $d l] != $L} { error "$d is not a $model of L $L" }
    }
    lappend out {*}[lrepeat $n $d]
  }
  return $out
}
# walk the contacts: {contact nets} {gate nets} ("" for a dummy)
proc walk {spec} {
  set c [lindex $spec 0]
  set contacts [list $c]; set gates {}
  foreach f [lrange $spec 1 end] {
    if {$f eq "."} { lappend gates ""; lappend contacts $c; continue }
    set d [field $f d]; set s [field $f s]
    if {$c eq $s} { set c $d } elseif {$c eq $d} { set c $s } else { error "$f does not touch $c" }
    lappend gates [field $f g]; lappend contacts $c
  }
  return [list $contacts $gates]
}

# rows: gate nets on m2 tracks above a row, source/drain and ring nets on m2 tracks below;
# m1 stubs from each finger's gate and each contact; m3 trunks between the stacks join the tracks
set pitch 0.8
# tracks are kept by net and by the stack (side) that they serve
proc track {net y x} {
  set key [list $net $::side]
  dict lappend ::tracks $key $y
  lappend key $y
  if {[info exists ::span($key)]} {
    lassign $::span($key) a b
    set ::span($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
  } else { set ::span($key) [list $x $x] }
}
proc stub {net x y0 y1 half} {
  rect m1 [expr {$x-$half}] $y0 [expr {$x+$half}] [expr {$y1 + ($y1 > $y0 ? 0.2 : -0.2)}]
  via via1 $x $y1
  track $net $y1 $x
}
# a transistor segment: generator geometry about its origin
proc segment {seg} {
  lassign $seg model L
  set spec [fingers $model $L [lrange $seg 2 end]]
  lassign [walk $spec] contacts gates
  set fl [lrange $spec 1 end]
  set w ""; set body ""
  foreach f $fl {
    if {$f eq "."} continue
    set fw [expr {[field $f w] / double([field $f nf])}]
    if {$w eq ""} { set w $fw } elseif {abs($w - $fw) > 1e-6} { error "$f: W/nf differs in its segment" }
    if {$body eq ""} { set body [field $f b] } elseif {$body ne [field $f b]} { error "$f: body differs" }
  }
  set nf [llength $fl]
  set n [expr {[string index $model 0] eq "n"}]
  set p [expr {$L + 0.29}]
  # dummies at the ends: their contacts are joined locally, the first real contact has the stub
  set ndl 0; while {[lindex $fl $ndl] eq "."} { incr ndl }
  set ndr 0; while {[lindex $fl end-$ndr] eq "."} { incr ndr }
  return [dict create kind mos model $model L $L w $w nf $nf p $p contacts $contacts gates $gates fl $fl \
    ring $body ndl $ndl ndr $ndr gx [expr {$nf * $p + 1.14}] \
    gy [expr {$w + 0.985 + ($n ? 0.275 : 0.32)}] off [expr {$n ? 0.155 : 0.18}] \
    gtp [expr {$n ? 0.275 : 0.32}] ext [expr {$n ? 0.21 : 0.265}] pol [expr {$n ? "n" : "p"}]]
}
proc resistor {name} {
  set i [lsearch $::resistors $name]
  lassign [lrange $::resistors $i $i+4] name w l top bottom
  set def [generated sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] \
    w $w l $l guard 1 viagl 100 viagr 100]
  lassign [defsize $def] hx hy
  return [dict create kind res def $def l $l top $top bottom $bottom ring vss pol n \
    gx [expr {2 * ($hx - 0.21)}] gy [expr {2 * ($hy - 0.21)}] ext 0.21]
}
proc nets_of {s} {
  set g {}; set sd {}
  if {[dict get $s kind] eq "res"} { return [list [dict get $s top] [list [dict get $s bottom] vss]] }
  foreach x [dict get $s gates] { if {$x ne ""} { lappend g $x } }
  set c [dict get $s contacts]
  lappend sd {*}[lrange $c [dict get $s ndl] end-[dict get $s ndr]] [dict get $s ring]
  return [list $g $sd]
}
proc row_plan {segments} {
  set segs {}; set gnets {}; set snets {}; set gy 0; set width 0; set prev ""
  foreach seg $segments {
    if {$seg eq "resistors"} {
      set list [lmap {n w l t b} $::resistors {resistor $n}]
    } else { set list [list [segment $seg]] }
    foreach s $list {
      lassign [nets_of $s] g sd
      foreach x $g { if {$x ni $gnets} { lappend gnets $x } }
      foreach x $sd { if {$x ni $snets} { lappend snets $x } }
      set gy [expr {max($gy, [dict get $s gy] + 2 * [dict get $s ext])}]
      # rings of one net and well abut; others keep the well spacing
      if {$prev ne "" && ([dict get $prev ring] ne [dict get $s ring] || [dict get $prev pol] ne [dict get $s pol])} {
        dict set s gap 2.5
      } elseif {$prev ne ""} { dict set s gap 0.45 } else { dict set s gap 0 }
      set width [expr {$width + [dict get $s gap] + [dict get $s gx]}]
      lappend segs $s; set prev $s
    }
  }
  return [dict create segs $segs gnets $gnets snets $snets gy $gy width $width]
}
proc row {plan ytop xmid} {
  global pitch
  dict with plan {}
  set yg {}; foreach x $gnets { dict set yg $x [expr {$ytop - 0.5 - [dict size $yg] * $pitch}] }
  set y0 [on_grid [expr {$ytop - 0.5 - [llength $gnets] * $pitch - 0.4 - $gy / 2.0}]]
  set ys {}; foreach x $snets { dict set ys $x [expr {$y0 - $gy / 2.0 - 0.9 - [dict size $ys] * $pitch}] }
  set x [expr {$xmid - $width / 2.0}]
  foreach s $segs {
    set x [expr {$x + [dict get $s gap]}]
    set x0 [on_grid [expr {$x + [dict get $s gx] / 2.0}]]
    set ringx [expr {$x0 - [dict get $s gx] / 2.0}]
    if {[dict get $s kind] eq "res"} {
      place [dict get $s def] $x0 $y0
      set py [expr {[dict get $s l] / 2.0 + 0.55}]
      stub [dict get $s top] $x0 [expr {$y0 + $py}] [dict get $yg [dict get $s top]] 0.13
      stub [dict get $s bottom] $x0 [expr {$y0 - $py}] [dict get $ys [dict get $s bottom]] 0.13
    } else {
      draw_mos $s $x0 $y0 $yg $ys
    }
    stub [dict get $s ring] $ringx $y0 [dict get $ys [dict get $s ring]] 0.115
    set x [expr {$x + [dict get $s gx]}]
  }
  return [expr {$y0 - $gy / 2.0 - 0.9 - [llength $snets] * $pitch - 0.4}]
}
proc draw_mos {s x0 y0 yg ys} {
  dict with s {}
  place [generated sky130_fd_pr__$model w $w l $L nf $nf guard 1 topc 1 botc 0 \
    viagl 100 viagr 100 viagt 0 viagb 0] $x0 $y0
  set ylo [expr {$y0 - $off - $w / 2.0}]; set yhi [expr {$ylo + $w}]
  set ypad [expr {$yhi + $gtp}]
  set hp [expr {($L - 0.04) / 2.0}]
  set xc {}; for {set k 0} {$k <= $nf} {incr k} { lappend xc [expr {$x0 + ($k - $nf / 2.0) * $p}] }
  for {set j 0} {$j < $nf} {incr j} {
    set g [lindex $gates $j]
    if {$g ne ""} { stub $g [expr {[lindex $xc $j] + $p / 2.0}] [expr {$ypad - 0.05}] [dict get $yg $g] 0.13 }
  }
  for {set k $ndl} {$k <= $nf - $ndr} {incr k} {
    set c [lindex $contacts $k]
    stub $c [lindex $xc $k] [expr {$ylo + 0.3}] [dict get $ys $c] 0.115
  }
  # dummies: their contacts and gates joined on m1 to the first real contact
  if {$ndl} {
    rect m1 [expr {[lindex $xc 0] - 0.115}] [expr {$yhi - 0.4}] [expr {[lindex $xc $ndl] + 0.115}] $yhi
    rect m1 [expr {[lindex $xc 0] - 0.115}] [expr {$yhi - 0.4}] \
      [expr {[lindex $xc $ndl] - $p / 2.0 + $hp}] [expr {$ypad + 0.115}]
  }
  if {$ndr} {
    set k [expr {$nf - $ndr}]
    rect m1 [expr {[lindex $xc $k] - 0.115}] [expr {$yhi - 0.4}] [expr {[lindex $xc end] + 0.115}] $yhi
    rect m1 [expr {[lindex $xc $k] + $p / 2.0 - $hp}] [expr {$yhi - 0.4}] \
      [expr {[lindex $xc end] + 0.115}] [expr {$ypad + 0.115}]
  }
}

# the capacitors: one grid of slots over both cells; the ota holds its load units' column,
# int1_array the array: core columns within a dummy ring (two ring columns, two ring rows)
# a unit's plates: bottom on an m3 stub to a bus in the channel at its right (m2 in the ota's column,
# m4 in the array's), top by via4 to one of two m5 lines over its column; dummies have their top
# plate bridged to the bottom on m4
set rows_c $cs1_units
set ncol [llength $columns]
foreach {k n} {F cf1_units S cs1_units} {
  set have [expr {[llength [lsearch -all $columns $k]] * $rows_c}]
  if {$have != 2 * [set $n]} { error "the columns give $have units for $n, not [expr {2 * [set $n]}]" }
}
# array buses: m4 of bw, under 5 ohm over the column (docs/design-notes.md); the collected lines
# below the array m3 of cw
set bw 2.4
set cw 3.0
# columns: pitch of a unit and a channel of four buses, 0.4 um clear of the bottom plate's m4 at
# the unit's right (its capm 0.73 left of the slot), the last stub 1.34 um from the next column's
# capm (capm.11); rows a + 1.6
set px [expr {$cap_unit + 1.4 + 4 * $bw + 3 * 0.4 + 1.2}]
# joins to the ota's outputs: m4 risers of wj in the channel between the load units and the array,
# m4 runs of wh above the top lines
set wj 2.5
set wh 2.4
set g0 [expr {2.2 + 2 * $wj + 0.4 + 1.0}]
set py [expr {$cap_unit + 1.6}]
set pyl [expr {$cc_unit + 1.6}]
set scols [lsearch -all $columns S]
# slot i: 0 the load units (p n n p, no ring), 1 ring, 2.. core columns, last ring;
# j: -1 and rows_c are ring rows
proc slot {i j} {
  global rows_c columns scols
  set c [expr {$i - 2}]
  set core [expr {$j >= 0 && $j < $rows_c}]
  set pol [expr {$rows_c % 4 == 0 || $i == 0 ? ($j % 4 == 0 || $j % 4 == 3) : ($j + $c) % 2 == 0}]
  set pn [expr {$pol ? "p" : "n"}]
  if {$i == 0} { return [list load out$pn vss] }
  if {$j == -1 && $c == [lindex $scols 0]} { return {small stp gbp} }
  if {$j == -1 && $c == [lindex $scols end]} { return {small stn gbn} }
  if {!$core || $c < 0 || $c >= [llength $columns]} { return {dummy vss vss} }
  if {[lindex $columns $c] eq "F"} { return [list big sum$pn out$pn] }
  return [list big st$pn sb$pn]
}
# the two top-plate lines of a column and the bottom-plate buses of its channel
proc column_nets {i} {
  global columns scols
  set c [expr {$i - 2}]
  if {$i == 0} { return {{outp outn} {vss}} }
  if {$c < 0 || $c >= [llength $columns]} { return {{} {vss}} }
  if {[lindex $columns $c] eq "F"} { return {{sump sumn} {outp vss outn}} }
  set g [expr {$c == [lindex $scols 0] ? "gbp" : $c == [lindex $scols end] ? "gbn" : ""}]
  return [list {stp stn} [concat sbp vss sbn $g]]
}
proc side {i} { expr {$i ? $::cap_unit : $::cc_unit} }
proc xslot {i} {
  if {$i == 0} { return $::xarray }
  expr {$::xarray + ($::cc_unit + $::cap_unit) / 2.0 + $::g0 + ($i - 1) * $::px}
}
# the load units' column stands on the array's lower edge
proc yslot {i j} {
  if {$i == 0} { return [expr {$::yarray + ($::cc_unit - $::cap_unit) / 2.0 + $j * $::pyl}] }
  expr {$::yarray + ($j + 1) * $::py}
}
proc jrange {i} { expr {$i ? [list -1 $::rows_c] : [list 0 [expr {2 * $::cc_units - 1}]]} }
proc xline {i k} { expr {[xslot $i] - 0.73 + ($k ? 2.6 : -2.6)} }
proc xbus {i k} {
  if {$i == 0} { return [expr {[xslot 0] + $::cc_unit / 2.0 + 1.43 + $k * 0.8}] }
  expr {[xslot $i] + $::cap_unit / 2.0 + 1.4 + $::bw / 2.0 + $k * ($::bw + 0.4)}
}
# a via field: the cut layer over a box, both metals 0.1 past it; Magic draws the cuts
proc viabox {type x0 y0 x1 y1} {
  lassign $::vias($type) h lo lx ly up
  rect $lo [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
  rect $up [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
  rect $type $x0 $y0 $x1 $y1
}
# draws columns imin..imax; buses run down to ycoll(net), lines up to ytop(net)
proc columns {imin imax} {
  global cg_unit
  for {set i $imin} {$i <= $imax} {incr i} {
    lassign [column_nets $i] lines buses
    set lo {}; set hi {}
    lassign [jrange $i] jmin jmax
    for {set j $jmin} {$j <= $jmax} {incr j} {
      lassign [slot $i $j] kind top bottom
      set x [xslot $i]; set y [yslot $i $j]
      if {$kind eq "small"} {
        set x [expr {[xline $i [lsearch $lines $top]] + 0.73}]
        set a $cg_unit
      } else { set a [side $i] }
      place [generated sky130_fd_pr__cap_mim_m3_1 w $a l $a] $x $y
      if {$kind eq "dummy"} {
        rect m4 [expr {$x + $a / 2.0 - 1.1}] [expr {$y - 2}] [expr {$x + $a / 2.0 + 0.6}] [expr {$y + 2}]
      } else {
        set k [lsearch $lines $top]
        if {$kind eq "small"} {
          # off its contact: Magic reads a via4 over a small unit's via3 array back as narrow cap contacts
          set yv [expr {$y + $a / 2.0 + 1.2}]
          rect m4 [expr {[xline $i $k] - 0.6}] $y [expr {[xline $i $k] + 0.6}] $yv
          via via4 [xline $i $k] $yv
        } else { via via4 [xline $i $k] $y }
        dict set lo $k [expr {min([dict exists $lo $k] ? [dict get $lo $k] : $y, $y)}]
      }
      set k [lsearch $buses $bottom]
      set xb [xbus $i $k]
      rect m3 [expr {$x + $a / 2.0 + 0.6}] [expr {$y - 0.5}] [expr {$xb + 0.25}] [expr {$y + 0.5}]
      via [expr {$i ? "via3" : "via2"}] $xb $y
      dict set hi $k [expr {max([dict exists $hi $k] ? [dict get $hi $k] : $y, $y)}]
    }
    dict for {k y} $hi {
      set net [lindex $buses $k]
      set yc [ycoll $net]
      set xb [xbus $i $k]
      if {$i == 0} {
        rect m2 [expr {$xb - 0.2}] [expr {$yc - 0.3}] [expr {$xb + 0.2}] [expr {$y + 0.3}]
        via via2 $xb $yc
      } else {
        set h [expr {$::bw / 2.0}]
        set c [expr {$net eq "vss" ? 0.3 : $::cw / 2.0}]
        rect m4 [expr {$xb - $h}] [expr {$yc - $c}] [expr {$xb + $h}] [expr {$y + 0.5}]
        viabox via3 [expr {$xb - $h + 0.1}] [expr {$yc - $c + 0.1}] [expr {$xb + $h - 0.1}] [expr {$yc + $c - 0.1}]
      }
    }
    dict for {k y} $lo {
      set net [lindex $lines $k]
      rect m5 [expr {[xline $i $k] - 0.8}] [expr {$y - 0.8}] [expr {[xline $i $k] + 0.8}] [expr {[ytop $net] + 0.8}]
      via via4 [xline $i $k] [ytop $net]
    }
  }
}
# collected lines: vss at the ota's own vss bus, the others below it
set collected {vss outp outn sbp sbn gbp gbn}
set tops {stp stn sump sumn}
proc ycoll {net} {
  set k [lsearch $::collected $net]
  if {$k == 0} { return $::yvss }
  expr {$::yvss - 0.7 - $::cw / 2.0 - ($k - 1) * ($::cw + 0.4)}
}
proc ytop {net} {
  set k [lsearch $::tops $net]
  if {$k < 0} { set k [expr {[lsearch {outp outn} $net] + [llength $::tops]}] }
  set yload [expr {[yslot 0 [expr {2 * $::cc_units - 1}]] + $::cc_unit / 2.0}]
  set ycore [expr {[yslot 1 $::rows_c] + $::cap_unit / 2.0}]
  expr {max($yload, $ycore) + 2.0 + $k * 2.4}
}

# the ota
load ota
# stack widths, the channel between them, then the rows
set widths {}
foreach stack $stacks {
  set plans {}
  foreach r $stack { lappend plans [row_plan $r] }
  lappend planned $plans
  lappend widths [::tcl::mathfunc::max {*}[lmap p $plans {dict get $p width}]]
}
# every device drawn with all its fingers
foreach plans $planned { foreach p $plans { foreach s [dict get $p segs] {
  if {[dict exists $s fl]} { foreach f [dict get $s fl] { dict incr drawn $f } }
} } }
foreach {n m w l nf d g s b} $devices {
  if {![dict exists $drawn $n] || [dict get $drawn $n] != $nf} { error "$n: nf $nf, not all drawn" }
}
# the channel: trunks of the left stack's nets, then those of the right stack's; a net of both
# has one on each side, joined on m4 low in the channel
set x [expr {[lindex $widths 0] / 2.0 + 1.5}]
foreach side {0 1} plans $planned {
  set used [concat {*}[lmap p $plans {concat [dict get $p gnets] [dict get $p snets]}]]
  if {$side} { lappend used outp outn vss }
  foreach net $used { if {$net ni $trunks} { error "$net is not in the trunk list" } }
  foreach net $trunks {
    if {$net ni $used} continue
    set w [expr {$net in {vss vdd} ? 2.0 : 0.5}]
    dict set trunkx [list $net $side] [list [expr {$x + $w / 2.0}] $w]
    set x [expr {$x + $w + 0.5}]
  }
  set x [expr {$x + 1.0}]
}
set xmids [list 0 [expr {$x + [lindex $widths 1] / 2.0}]]
set xmax [expr {[lindex $xmids 1] + [lindex $widths 1] / 2.0 + 0.5}]
set ybottom 0
foreach plans $planned xmid $xmids side {0 1} {
  set y 0
  foreach p $plans { set y [row $p $y $xmid] }
  set ybottom [expr {min($ybottom, $y)}]
}
set y $ybottom
# a trunk that reaches y for an m3 or m4 joint, with no track there
proc reach {net y} { dict lappend ::extents [list $net $::side] $y }
set yvss [expr {$y - 0.5}]
set yarray [on_grid [expr {$yvss + [llength $collected] + 1.0 + $cap_unit / 2.0}]]
set xarray [on_grid [expr {$xmax + 2.5 + $cc_unit / 2.0 + 0.93}]]
columns 0 0
# the load units' tops reach their trunks on m4; the substrate's bus runs under the right stack
set extents {}
set side 1
foreach net {outp outn} {
  set tx [lindex [dict get $trunkx [list $net 1]] 0]
  rect m4 $tx [expr {[ytop $net] - 0.8}] [xline 0 [lsearch {outp outn} $net]] [expr {[ytop $net] + 0.8}]
  via via3 $tx [ytop $net]
  reach $net [ytop $net]
}
lassign [dict get $trunkx {vss 1}] tx w
rect m3 [expr {$tx - $w / 2.0}] [expr {$yvss - 0.3}] [expr {[xbus 0 0] + 0.3}] [expr {$yvss + 0.3}]
reach vss $yvss
# each at a height where both its trunks run (or nearest), so that no trunk grows for it; 1 um apart
set straps {}
proc clear {y} {
  foreach z [dict values $::straps] { if {abs($z - $y) < 1.0} { return 0 } }
  return 1
}
foreach net $trunks {
  if {![dict exists $tracks [list $net 0]] || ![dict exists $tracks [list $net 1]]} continue
  set lo [::tcl::mathfunc::max {*}[lmap s {0 1} {::tcl::mathfunc::min {*}[dict get $tracks [list $net $s]]}]]
  set hi [::tcl::mathfunc::min {*}[lmap s {0 1} {::tcl::mathfunc::max {*}[dict get $tracks [list $net $s]]}]]
  set want [expr {round(($lo + $hi) / 2.0 * 100) / 100.0}]
  set y $want
  for {set k 1} {![clear $y]} {incr k} { set y [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2)}] }
  dict set straps $net $y
  set side 0; reach $net $y
  set side 1; reach $net $y
  set a [lindex [dict get $trunkx [list $net 0]] 0]
  set b [lindex [dict get $trunkx [list $net 1]] 0]
  rect m4 $a [expr {$y - 0.25}] $b [expr {$y + 0.25}]
  via via3 $a $y
  via via3 $b $y
}
# trunks: m3, joined to each of their tracks by via2; a net on one track alone needs none
dict for {key ys} $tracks {
  lassign $key net side
  set ys [lsort -real -unique $ys]
  set all [lsort -real [concat $ys [expr {[dict exists $extents $key] ? [dict get $extents $key] : ""}]]]
  set labelled [expr {($net in $ports || $net in $probes) && ($side || ![dict exists $tracks [list $net 1]])}]
  if {[llength $all] > 1 || $labelled} {
    lassign [dict get $trunkx $key] tx w
    rect m3 [expr {$tx - $w / 2.0}] [expr {[lindex $all 0] - 0.3}] [expr {$tx + $w / 2.0}] [expr {[lindex $all end] + 0.3}]
    foreach y $ys { via via2 $tx $y }
    if {$labelled} {
      set pin [list [expr {$tx - $w / 2.0}] [expr {[lindex $all end] - 0.5}] [expr {$tx + $w / 2.0}] [expr {[lindex $all end] + 0.3}]]
      dict set pins $net $pin
      rect m3 {*}$pin
      label $net c m3
      if {$net in $ports} { port make }
    }
  } else { set tx "" }
  foreach y $ys {
    lassign $span([list $net $side $y]) a b
    if {$tx ne ""} { set a [expr {min($a, $tx)}]; set b [expr {max($b, $tx)}] }
    rect m2 [expr {$a - 0.2}] [expr {$y - 0.21}] [expr {$b + 0.2}] [expr {$y + 0.21}]
  }
}

# int1_array: the array, its collected and top lines, and its joins to the ota's pins, each up to
# a landing pad on the pin where int1_core places the two cells at one origin
# joins: the ota's pin, then the array's net
set joins {inp sumn inn sump outp outp outn outn}
load int1_array
columns 1 [expr {$ncol + 2}]
set xe [expr {[xbus [expr {$ncol + 2}] 0] + $bw / 2.0}]
# the outputs' risers stand between the load units and the array, their runs above the top lines
set xl [expr {$xarray + $cc_unit / 2.0 + 2.2}]
set xr [expr {$xl + 2 * $wj + 0.4}]
proc xriser {net} { expr {$::xl + $::wj / 2.0 + [lsearch {outp outn} $net] * ($::wj + 0.4)} }
proc yrun {net} { expr {[ytop outn] + 1.4 + $::wh / 2.0 + [lsearch {outp outn} $net] * ($::wh + 0.6)} }
# vss reaches back under the load units' bus, where the ota's own vss bus ends
foreach net $collected {
  set yc [ycoll $net]
  if {$net eq "vss"} {
    set shape [list m3 [expr {[xbus 0 0] - 0.3}] [expr {$yc - 0.3}] $xe [expr {$yc + 0.3}]]
  } else {
    set xa [expr {$net in {outp outn} ? [xriser $net] - $wj / 2.0 : [xbus 1 0] - $bw / 2.0}]
    set shape [list m3 $xa [expr {$yc - $cw / 2.0}] $xe [expr {$yc + $cw / 2.0}]]
  }
  rect {*}$shape
  dict set shapes $net $shape
}
foreach net $tops {
  set shape [list m4 [xline 2 0] [expr {[ytop $net] - 0.8}] [xline [expr {$ncol + 1}] 1] [expr {[ytop $net] + 0.8}]]
  rect {*}$shape
  dict set shapes $net $shape
}
foreach {pin net} $joins {
  lassign [dict get $pins $pin] px0 py0 px1 py1
  set tx [expr {($px0 + $px1) / 2.0}]
  # the landing pad
  rect m3 $px0 $py0 $px1 $py1
  if {$net in $tops} {
    # up the pin's trunk column, over on m4, under the risers on m3, on to the array's line
    set y [ytop $net]
    rect m3 $px0 $py0 $px1 [expr {$y + 0.2}]
    via via3 $tx $y
    rect m4 $tx [expr {$y - 0.8}] [expr {$xl - 0.6}] [expr {$y + 0.8}]
    via via3 [expr {$xl - 0.6}] $y
    rect m3 [expr {$xl - 0.6}] [expr {$y - 0.5}] [expr {$xr + 0.6}] [expr {$y + 0.5}]
    via via3 [expr {$xr + 0.6}] $y
    rect m4 [expr {$xr + 0.6}] [expr {$y - 0.8}] [xline 2 0] [expr {$y + 0.8}]
  } else {
    # from the collected line up the riser, back over the ota and down onto the pin
    set xv [xriser $net]
    set yc [ycoll $net]
    set yr [yrun $net]
    rect m4 [expr {$xv - $wj / 2.0}] [expr {$yc - $cw / 2.0}] [expr {$xv + $wj / 2.0}] [expr {$yr + $wh / 2.0}]
    viabox via3 [expr {$xv - $wj / 2.0 + 0.1}] [expr {$yc - $cw / 2.0 + 0.1}] \
      [expr {$xv + $wj / 2.0 - 0.1}] [expr {$yc + $cw / 2.0 - 0.1}]
    rect m4 $px0 [expr {$yr - $wh / 2.0}] [expr {$xv + $wj / 2.0}] [expr {$yr + $wh / 2.0}]
    rect m3 $px0 $py0 $px1 [expr {$yr + 0.2}]
    via via3 $tx $yr
  }
}
foreach net {vss sump sumn outp outn stp stn sbp sbn gbp gbn} {
  rect {*}[dict get $shapes $net]
  label $net c [lindex [dict get $shapes $net] 0]
  port make
}

# int1_core: the ota as x1 and the array as x2, both at the origin; every port labelled here, on a
# tab of at most 2 um that lies within the leaf's own shape
load int1_core
place ota 0 0 x1
place int1_array 0 0 x2
foreach net {vdd vss sump sumn outp outn cmc vbcm ibn ibp stp stn sbp sbn gbp gbn} {
  set shape [expr {[dict exists $shapes $net] ? [dict get $shapes $net] : [list m3 {*}[dict get $pins $net]]}]
  lassign $shape layer x0 y0 x1 y1
  set shape [list $layer $x0 $y0 [expr {min($x1, $x0 + 2.0)}] [expr {min($y1, $y0 + 2.0)}]]
  rect {*}$shape
  label $net c [lindex $shape 0]
  port make
}
foreach net $probes {
  rect m3 {*}[dict get $pins $net]
  label x1_$net c m3
}
# one GDS holds the three cells: a second write in one session loses the resistors' RPM layer
file mkdir build/layout
select top cell
gds write build/layout/int1_core.gds
quit -noprompt

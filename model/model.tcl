# Model bench: fit model/norquad.va to block runs at this corner, then run the 1 A
# cross-domain stress on the model and on the whole clamp

source [file join [file dirname [info script]] fit.tcl]

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set (run through signoff)"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set osdi [file join $root build model norquad.osdi]
if {![file exists $osdi]} {
    puts stderr "model: $osdi is missing (make model)"
    exit 1
}

# one block run: fill the deck's blanks, run ngspice in the run folder, return its output
proc run_deck {name blanks} {
    global root dir env
    set text [string map [dict merge [dict create @ROOT@ $root @HEADER@ $env(SIGNOFF_HEADER) \
        @NETLIST@ $env(SIGNOFF_NETLIST)] $blanks] [read_file [file join $root model decks $name.sp]]]
    if {[regexp {@[A-Z0-9]+@} $text blank]} {
        error "deck $name: $blank left unfilled"
    }
    write_file [file join $dir $name.sp] $text
    if {[catch {exec -ignorestderr ngspice -b [file join $dir $name.sp] 2>@1} output]} {
        write_file [file join $dir $name.log] $output
        error "deck $name: ngspice failed, see $dir/$name.log"
    }
    write_file [file join $dir $name.log] $output
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|failed!} $line]} {
            error "deck $name: $line"
        }
    }
    return $output
}

# rails and well from the top netlist
set top [read_file [file join $root cells norquad.spice]]
set rail [rails $top]
if {![regexp -line {^\s*xiso\s+\S+\s+\S+\s+\S+\s+isolbox\s+(.*)$} $top -> isolbox]} {
    error "no isolbox in cells/norquad.spice"
}
proc ohms {name} {
    global rail
    if {![dict exists $rail $name]} {
        error "no rail resistor $name in cells/norquad.spice"
    }
    return [dict get $rail $name]
}

# path: the supply's bus to the BigFET, drain, source, the ground band from the BigFET to its
# pin, and the other supply's bus to the BigFET that shares the gate
set path_rails {
    11 {XRA11 XRD11 XRS11 {XRB11 XRB1G XRB21} XRA21}
    12 {XRA12 XRD12 XRS12 XRB12 XRA22}
    21 {XRA21 XRD21 XRS21 XRB21 XRA11}
    22 {XRA22 XRD22 XRS22 {XRB22 XRB2G XRB12} XRA12}
}

# ---- Paths on their self-biased gates, 0.75 and 1.25 A
set blanks {}
dict for {path names} $path_rails {
    lassign [lmap legs $names {tcl::mathop::+ {*}[lmap name $legs {ohms $name}]}] stem drain source ground other
    dict set blanks @RAILS$path@ "rstem=$stem rdrain=$drain rsource=$source rgnd=$ground rostem=$other"
}
set names {}
foreach level {lo hi} {
    foreach path [dict keys $path_rails] {
        lappend names ${level}_i$path ${level}_v$path
    }
}
set run [figures [run_deck paths $blanks] $names]
set params {}
set printed {}
foreach path [dict keys $path_rails] {
    lassign [line_fit [list [dict get $run lo_i$path] [dict get $run lo_v$path]] \
        [list [dict get $run hi_i$path] [dict get $run hi_v$path]]] ron v0
    dict set params ron_$path $ron
    dict set params v0_$path $v0
    lappend printed ron_${path}_ohm $ron v0_${path}_v $v0
}

# gate level in a 1 A zap: the direct path's voltage at 1 A
set vgate [expr {[dict get $params v0_22] + [dict get $params ron_22]}]

# ---- DC parts: knee, body diode, ground diodes, steering, detector resistors
set run [figures [run_deck dc [dict create @RDRAIN@ [ohms XRD22] @RSOURCE@ [ohms XRS22] \
    {{vgate}} $vgate]] \
    {knee_v body_lo_v body_hi_v gnd12_lo_v gnd12_hi_v gnd21_lo_v gnd21_hi_v steer_lo_v steer_hi_v r1_kohm r2_kohm rfb_kohm}]
dict set params vdsat [knee 1.0 0.3 [dict get $run knee_v]]
lassign [line_fit [list 0.05 [dict get $run body_lo_v]] [list 0.25 [dict get $run body_hi_v]]] rdb vfb
lassign [line_fit [list 0.05 [dict get $run gnd12_lo_v]] [list 0.25 [dict get $run gnd12_hi_v]]] rd12 vf12
lassign [line_fit [list 0.05 [dict get $run gnd21_lo_v]] [list 0.25 [dict get $run gnd21_hi_v]]] rd21 vf21
lassign [switch_fit [list 1.2 0.05 [dict get $run steer_lo_v]] [list 2.2 0.05 [dict get $run steer_hi_v]]] gsteer vtp
dict set params rdb $rdb
dict set params vfb $vfb
dict set params rd12 $rd12
dict set params vf12 $vf12
dict set params rd21 $rd21
dict set params vf21 $vf21
dict set params gsteer $gsteer
dict set params vtp $vtp
dict set params wdiode [diode_share [read_file [file join $root build netlist norquad_steer.spice]]]
dict set params r1 [expr {1e3 * [dict get $run r1_kohm]}]
dict set params r2 [expr {1e3 * [dict get $run r2_kohm]}]
if {[dict get $run rfb_kohm] <= 0} {
    error "driver: no hold from OUT to IN ([dict get $run rfb_kohm] kohm)"
}
dict set params rfb [expr {1e3 * [dict get $run rfb_kohm]}]

# ---- Driver trip at the 1 A gate level
set run [figures [run_deck trip [dict create {{vgate}} $vgate]] {in25_v in50_v in75_v vor_v low50_v vorl_v}]
lassign [trip_fit [dict get $run vor_v] [dict get $run in25_v] [dict get $run in50_v] [dict get $run in75_v]] k vs
dict set params k $k
dict set params vs $vs
# the model's smoothing width, which the floor's fit must share
set width 0.025
dict set params vw $width
set vtn [trip_floor $k [dict get $run vorl_v] [dict get $run low50_v] $width]
dict set params vtn $vtn

# ---- Capacitances at 1 MHz
set caps [figures [run_deck ac [dict create @ISOLBOX@ $isolbox]] {c_pf cdet_pf cload_pf cd_pf cw_all_pf cw_vss1_pf}]
set cmim [expr {1e-12 * [dict get $caps c_pf]}]
dict set params cvor [expr {1e-12 * ([dict get $caps cload_pf] + [dict get $caps cdet_pf] - [dict get $caps c_pf])}]
dict set params cd [expr {1e-12 * [dict get $caps cd_pf]}]
dict set params cw_vss1 [expr {1e-12 * [dict get $caps cw_vss1_pf]}]
dict set params cw_vss2 [expr {1e-12 * ([dict get $caps cw_all_pf] - [dict get $caps cw_vss1_pf])}]

# ---- Detector: coupled step and decay with VOR held and both drivers fired
set run [figures [run_deck det {}] {step_v vor_v trig30_v trig130_v trig230_v}]
lassign [decay_floor [list 30e-9 [dict get $run trig30_v]] [list 130e-9 [dict get $run trig130_v]] \
    [list 230e-9 [dict get $run trig230_v]]] floor tau
# the step is read at 3 ns, about 2.5 ns after the middle of VOR's 1 ns edge
lassign [detector_fit [dict get $params r1] [dict get $params r2] [dict get $params rfb] \
    [dict get $run step_v] [dict get $run vor_v] 2.5e-9 $floor $tau] c ctrig
dict set params c $c
dict set params ctrig $ctrig

# ---- Model card, then the 1 A cross-domain stress on both
set card ".model norquad_fit norquad"
dict for {name value} $params {
    append card " $name=[format %.6g $value]"
}
write_file [file join $dir norquad_fit.spice] "* fitted at $env(SIGNOFF_CORNER) by model/model.tcl\n$card\n"
set run [figures [run_deck compare [dict create @MODEL@ [file join $dir norquad_fit.spice] @OSDI@ $osdi]] \
    {vclamp_xtor_v vclamp_v idut_xtor_a idut_a}]
set model [dict get $run vclamp_v]
set xtor [dict get $run vclamp_xtor_v]

puts "vclamp_v = $model"
puts "vclamp_xtor_v = $xtor"
puts "vclamp_err_pct = [expr {100.0 * abs($model - $xtor) / $xtor}]"
puts "idut_a = [dict get $run idut_a]"
puts "idut_xtor_a = [dict get $run idut_xtor_a]"
puts "tau_ns = [expr {1e9 * $tau}]"
puts "trig_floor_v = $floor"
foreach {name value} $printed {
    puts "$name = $value"
}
puts "vdsat_v = [dict get $params vdsat]"
puts "vfb_v = $vfb"
puts "rdb_ohm = $rdb"
puts "vf12_v = $vf12"
puts "rd12_ohm = $rd12"
puts "vf21_v = $vf21"
puts "rd21_ohm = $rd21"
puts "gsteer = $gsteer"
puts "vtp_v = $vtp"
puts "trip_k = $k"
puts "trip_vs_mv = [expr {1e3 * $vs}]"
puts "trip_vtn_v = $vtn"
puts "r1_kohm = [expr {1e-3 * [dict get $params r1]}]"
puts "r2_kohm = [expr {1e-3 * [dict get $params r2]}]"
puts "c_mim_pf = [expr {1e12 * $cmim}]"
puts "rfb_kohm = [expr {1e-3 * [dict get $params rfb]}]"
foreach name {c ctrig cvor cd cw_vss1 cw_vss2} {
    puts "${name}_pf = [expr {1e12 * [dict get $params $name]}]"
}

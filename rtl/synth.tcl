yosys -import

set lib_dir [expr {[info exists ::env(ASAP7_LIB_DIR)] ? $::env(ASAP7_LIB_DIR) : "$::env(FLOW_HOME)/platforms/asap7/lib/NLDM"}]
set corner  [expr {[info exists ::env(ASAP7_CORNER)] ? $::env(ASAP7_CORNER) : "TT"}]
set out_dir [expr {[info exists ::env(SYNTH_OUT)] ? $::env(SYNTH_OUT) : "build/synth"}]
file mkdir $out_dir

# LIBERTY
# The kit ships most libraries gzipped, so every one is unpacked into the build folder first.
set libs {}
foreach pattern [list SEQ_RVT_${corner}_nldm_220123 SIMPLE_RVT_${corner}_nldm_211120 \
                      INVBUF_RVT_${corner}_nldm_220122 AO_RVT_${corner}_nldm_211120 OA_RVT_${corner}_nldm_211120] {
  set source [lindex [glob -nocomplain $lib_dir/asap7sc7p5t_${pattern}.lib*] 0]
  if {$source eq ""} { error "no Liberty file asap7sc7p5t_${pattern} in $lib_dir" }
  set target $out_dir/[file rootname [file tail $source]]
  if {[file extension $source] eq ".gz"} {
    exec gzip -dc $source > $target
  } else {
    file copy -force $source $target
  }
  lappend libs $target
}
set seq_lib [lindex $libs 0]
set liberty_args {}
foreach lib $libs { lappend liberty_args -liberty $lib }

# Cells kept out as in the kit's own flow, and latches and scan or gating cells.
set dont_use {}
foreach cell {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DHL* DLL*} { lappend dont_use -dont_use $cell }

foreach lib $libs { read_liberty -lib $lib }

# ELABORATION
read_slang --top pll_ctrl {*}[lsort [glob rtl/*.sv]]
hierarchy -check -top pll_ctrl
synth -top pll_ctrl -flatten

# no latch may be inferred
select -assert-none t:\$*dlatch* t:\$_DLATCH*

# MAPPING
dfflibmap {*}$liberty_args {*}$dont_use
abc -D 4000 {*}$liberty_args {*}$dont_use
opt_clean
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
splitnets -ports
opt_clean -purge

# every cell must be a kit cell
select -assert-none t:* t:*_ASAP7_75t_R %d

# REPORT
tee -q -o $out_dir/stat.txt stat {*}$liberty_args
write_verilog -noattr $out_dir/pll_ctrl.v

set report [read [open $out_dir/stat.txt]]
if {![regexp {(\d+)\s+[0-9.]+\s+cells} $report -> cells]} { error "no cell count in $out_dir/stat.txt" }
if {![regexp {Chip area for (?:top )?module '\\?pll_ctrl':\s+([0-9.]+)} $report -> area]} { error "no area in $out_dir/stat.txt" }
puts "cells = $cells"
puts "area_um2 = $area"

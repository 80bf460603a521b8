# rtl/TOP.sv, or the files in SOURCES, to sg13g2_stdcell gates in BUILD, for the transistor benches
# and the reset tests
foreach name {TOP BUILD} {
  if { ![info exists ::env($name)] } {
    puts stderr "synth.tcl: $name is not set"
    exit 1
  }
}
set top $::env(TOP)
set build $::env(BUILD)

set sources [expr {[info exists ::env(SOURCES)] ? $::env(SOURCES) : "rtl/$top.sv"}]
yosys read_slang {*}$sources
yosys synth -top $top -flatten
yosys dfflibmap -liberty $build/typ.lib
yosys abc -liberty $build/typ.lib
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X
yosys stat -liberty $build/typ.lib
yosys write_json $build/$top.json
yosys write_verilog -noattr $build/${top}_gates.v

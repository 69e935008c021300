yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [lindex $argv 0]
set gates [lindex $argv 1]

read_slang rtl/horde_ctrl.sv
hierarchy -check -top horde_ctrl
synth -top horde_ctrl -flatten
# maps the clock-gate latches too (sg13g2_dlhq_1); an unmapped latch fails in ctrl_views.py
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge
stat -liberty $lib
write_json $out

# functional model of the same netlist for d_cosim; the kit's cell Verilog has specify blocks that Icarus refuses
# lgcp_1 has an output without a function, hence -ignore_miss_func; ctrl_views.py rejects such a cell in use
design -reset
read_liberty -ignore_miss_func $lib
read_json $out
hierarchy -check -top horde_ctrl
flatten
write_verilog -noattr $gates

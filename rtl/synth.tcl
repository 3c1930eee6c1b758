# Towlok logic synthesis

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

# Read the RTL
yosys read_liberty -lib $liberty
yosys read_slang -I $::env(TRIM_INCLUDE) {*}$::env(LOGIC_RTL) --top towlok_logic
yosys hierarchy -check -top towlok_logic

# Synthesise and refuse latches
yosys synth -flatten -top towlok_logic
yosys select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr} {t:$_DLATCH_*} {t:$_DLATCHSR_*}

# Map to the kit's cells
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Refuse latch cells, unmapped cells and blackboxes
yosys select -assert-none t:sg13g2_dlh* t:sg13g2_dll* t:*lgcp*
yosys select -assert-none t:* t:sg13g2_* %d

# Write the netlist and its statistics
yosys write_verilog -noattr $out/towlok_logic.v
yosys tee -q -o $out/stat.txt stat -liberty $liberty

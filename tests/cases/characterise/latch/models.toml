kind = "models"
kit = "ihp-sg13g2"
name = "latch_case"

[[corner]]
name = "tt_1p20V_27C"
process = "tt"
vdd = 1.20
temp = 27
lib = ["tests/cases/characterise/latch/hardcells_tt_1p20V_27C.lib"]

[library]
cells = ["hc_latch_case_1"]
verilog = "tests/cases/characterise/latch/{cell}.v"

[[cell]]
name = "hc_latch_case_1"
netlist = "tests/cases/characterise/hc_latch_case_1.spice"

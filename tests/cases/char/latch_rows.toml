# The three latches' registry rows as issue 8 gives them, with their characterisation gates
# (written here for the latch tests of crates/char: the registry's own rows of the latches hold
# the drc and kit_xor gates only until their char gates land, and other sites). The tests read
# these rows, not spec/lucil-cells.toml; they run the labs' hand-written schematics
# (labs/CELL/CELL.spice) and the RC cases of tests/cases/char/latch_rc, never an extraction.

[[cell]]
name = "dlat_p"
generator = "latch"
sites = 10
class = "core"
ports = ["D", "GATE", "Q", "VPWR", "VGND", "VPB", "VNB"]
inputs = ["D", "GATE"]
outputs = ["Q"]
function = "IQ"
footprint = "lucil_dlat_p"
kit = "sky130_fd_sc_hd__dlxtp_1"
gates = ["drc", "lvs", "sim", "liberty", "resim", "vs_kit", "kit_xor", "block", "lab"]
kind = "latch"
enable = "GATE"

[[cell]]
name = "dlat_n"
generator = "latch"
sites = 10
class = "core"
ports = ["D", "GATE_N", "Q", "VPWR", "VGND", "VPB", "VNB"]
inputs = ["D", "GATE_N"]
outputs = ["Q"]
function = "IQ"
footprint = "lucil_dlat_n"
kit = "sky130_fd_sc_hd__dlxtn_1"
gates = ["drc", "lvs", "sim", "liberty", "resim", "vs_kit", "kit_xor", "block", "lab"]
kind = "latch"
enable = "!GATE_N"

[[cell]]
name = "dlat_r"
generator = "latch"
sites = 11
class = "core"
ports = ["D", "GATE", "RESET_B", "Q", "VPWR", "VGND", "VPB", "VNB"]
inputs = ["D", "GATE", "RESET_B"]
outputs = ["Q"]
function = "IQ"
footprint = "lucil_dlat_r"
kit = "sky130_fd_sc_hd__dlrtp_1"
gates = ["drc", "lvs", "sim", "liberty", "resim", "vs_kit", "kit_xor", "block", "lab"]
kind = "latch"
enable = "GATE"
clear = "!RESET_B"

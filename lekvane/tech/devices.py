# ----------------------------------------------------------------------------
# devices.py    SKY130 device names, the CMOS unit and the pseudo-NMOS stage
# ----------------------------------------------------------------------------

NFET     = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET     = "sky130_fd_pr__pfet_01v8"

# CMOS unit (um), set by the unit sizing study
UNIT = dict(
    n_width   = 0.515,
    n_fingers = 2,
    n_length  = 0.15,
    p_width   = 0.42,
    p_fingers = 1,
    p_length  = 0.155,
)

# Pseudo-NMOS stage for one unit of drive (um). The pull-down is NFET or
# NFET_LVT. The load is a stack of load_series pfet fingers between the output
# and VDD, gates on VSS, one stack a unit of drive. The load length is the pick
# of the load study (doc/reports/pseudo_load.rst).
PSEUDO = dict(
    down_model   = NFET_LVT,
    down_width   = 0.515,
    down_length  = 0.35,
    down_fingers = 1,
    load_width   = 0.42,
    load_length  = 0.25,
    load_series  = 2,
)

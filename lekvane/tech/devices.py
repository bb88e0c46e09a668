# ----------------------------------------------------------------------------
# devices.py    SKY130 device names, the CMOS unit and the pseudo-NMOS load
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

# Pseudo-NMOS load finger (um), one a unit of drive, its gate on VSS; the
# length is the pick of the load study (doc/reports/pseudo_load.rst)
LOAD = dict(
    width  = 0.42,
    length = 0.40,
)

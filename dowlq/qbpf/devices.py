import math

# DEVICES
L_CORE = 0.13e-6        # cross-coupled pair and bank switches
L_INPUT = 0.25e-6       # the input pair: half the output conductance of 0.13 um on the tank
L_MIRROR = 1e-6         # current sources: bias, DAC units, input tail
GM_ID_INPUT = 10.0      # the input pair at the calibrated point
GM_ID_MIRROR = 10.0     # the DAC's units and the reference's own unit
GM_ID_PMIRROR = 10.0    # the reference's PMOS mirror
L_PMIRROR = 1e-6
HBT_RATIO = 8           # HBTs in parallel against one in the PTAT core
W_FOLLOWER = 4e-6       # the core's NMOS that closes its loop on PG
C_LOOP_SIDE = 30e-6     # the MIM on the loop's high node, about 1.4 pF
C_VBIN_SIDE = 40e-6     # the MIM that holds VBIN at RF, about 2.4 pF
I_REF = 30e-6           # the reference's first aim at tt, for its corners' ratios
UT_TT = 0.025852        # kT/q at 27 C
VDS_TABLE = 0.6
HEADROOM = 0.35         # V across the input pair's tail, above its VGS: the input common mode
CASCODE_DENSITY = 10.0  # A/m: the DAC's cascode at 15 units
GATE_SWITCH = (20e-6, 40e-6)  # NMOS and PMOS from VBIN to each input gate
SERIES_GATE = 45e-6     # PMOS from each input to its gate, and its dummy from the other input
GRID = 0.01e-6

# MIM
MIM_AREA = 1.5e-3       # F/m2, cap_cmim at cap_typ
MIM_EDGE = 40e-12       # F/m, its sidewall


def snap(x):
    return round(x / GRID) * GRID


def mim_side(c):
    """Side of a square cap_cmim of capacitance c at cap_typ."""
    a, b = MIM_AREA, 4 * MIM_EDGE
    return (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)

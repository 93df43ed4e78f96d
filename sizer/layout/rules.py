"""SKY130 periphery rules used by the layout primitives, in um.

Each value is the one the kit's KLayout deck and Magic's full rules check, named
as in the periphery rules of the SkyWater SKY130 PDK documentation.
"""

# grid
GRID = 0.005  # x.1b

# wells
NWELL_WIDTH = 0.84  # nwell.1
NWELL_SPACE = 1.27  # nwell.2a

# diffusion and tap
DIFF_WIDTH = 0.15  # difftap.1
DIFF_SPACE = 0.27  # difftap.3
NWELL_ENCLOSE_PDIFF = 0.18  # difftap.8
NWELL_SPACE_NDIFF = 0.34  # difftap.9
NWELL_ENCLOSE_NTAP = 0.18  # difftap.10
NWELL_SPACE_PTAP = 0.13  # difftap.11

# poly
POLY_WIDTH = 0.15  # poly.1a
POLY_SPACE = 0.21  # poly.2
POLY_DIFF_SPACE = 0.075  # poly.4
POLY_TAP_SPACE = 0.055  # poly.5
DIFF_EXTEND_POLY = 0.25  # poly.7
POLY_ENDCAP = 0.13  # poly.8

# implants
IMPLANT_WIDTH = 0.38  # nsd.1, psd.1
IMPLANT_SPACE = 0.38  # nsd.2, psd.2
IMPLANT_ENCLOSE_DIFF = 0.125  # nsd.5a, psd.5a
IMPLANT_ENCLOSE_TAP = 0.125  # nsd.5b, psd.5b
IMPLANT_SPACE_OPPOSITE = 0.13  # nsd.7, psd.7

# nitride poly cut
NPC_WIDTH = 0.27  # npc.1
NPC_SPACE = 0.27  # npc.2
NPC_GATE_SPACE = 0.09  # npc.4

# licon
LICON_SIZE = 0.17  # licon.1
LICON_SPACE = 0.17  # licon.2
LICON_DIFF_ENCLOSE = 0.04  # licon.5a
LICON_DIFF_ENCLOSE_END = 0.06  # licon.5c
LICON_TAP_ENCLOSE_END = 0.12  # licon.7
LICON_POLY_ENCLOSE = 0.05  # licon.8
LICON_POLY_ENCLOSE_END = 0.08  # licon.8a
POLY_LICON_PSDM_SPACE = 0.11  # licon.9
LICON_GATE_SPACE = 0.055  # licon.11
NPC_DIFF_LICON_SPACE = 0.09  # licon.13
POLY_LICON_DIFF_SPACE = 0.19  # licon.14
NPC_ENCLOSE_POLY_LICON = 0.10  # licon.15

# local interconnect
LI_WIDTH = 0.17  # li.1
LI_SPACE = 0.17  # li.3
LI_ENCLOSE_LICON_END = 0.08  # li.5
LI_AREA = 0.0561  # li.6

# mcon
MCON_SIZE = 0.17  # ct.1
MCON_SPACE = 0.19  # ct.2
LI_ENCLOSE_MCON = 0.0  # ct.4

# metal 1
M1_WIDTH = 0.14  # m1.1
M1_SPACE = 0.14  # m1.2
M1_ENCLOSE_MCON = 0.03  # m1.4
M1_ENCLOSE_MCON_END = 0.06  # m1.5
M1_AREA = 0.083  # m1.6

# via
VIA_SIZE = 0.15  # via.1a
VIA_SPACE = 0.17  # via.2
M1_ENCLOSE_VIA = 0.055  # via.4a
M1_ENCLOSE_VIA_END = 0.085  # via.5a

# metal 2
M2_WIDTH = 0.14  # m2.1
M2_SPACE = 0.14  # m2.2
M2_ENCLOSE_VIA = 0.055  # m2.4
M2_ENCLOSE_VIA_END = 0.085  # m2.5
M2_AREA = 0.0676  # m2.6

# via2
VIA2_SIZE = 0.2  # via2.1a
VIA2_SPACE = 0.2  # via2.2
M2_ENCLOSE_VIA2 = 0.04  # via2.4
M2_ENCLOSE_VIA2_END = 0.085  # via2.5

# metal 3
M3_WIDTH = 0.3  # m3.1
M3_SPACE = 0.3  # m3.2
M3_ENCLOSE_VIA2 = 0.065  # m3.4
M3_AREA = 0.24  # m3.6

# via3
VIA3_SIZE = 0.2  # via3.1a
VIA3_SPACE = 0.2  # via3.2
M3_ENCLOSE_VIA3 = 0.06  # via3.4
M3_ENCLOSE_VIA3_END = 0.09  # via3.5

# metal 4
M4_WIDTH = 0.3  # m4.1
M4_SPACE = 0.3  # m4.2
M4_ENCLOSE_VIA3 = 0.065  # m4.3
M4_AREA = 0.24  # m4.4a

# MIM capacitor: capm over its met3 plate, reached from met4 through via3
CAPM_WIDTH = 1.0  # capm.1
CAPM_SPACE = 0.84  # capm.2a
M3_ENCLOSE_CAPM = 0.14  # capm.3
CAPM_ENCLOSE_VIA3 = 0.14  # capm.4
CAPM_SPACE_VIA3 = 0.14  # capm.5
CAPM_SPACE_VIA2 = 0.14  # capm.8
CAPM_SPACE_M3 = 1.34  # capm.11, as Magic checks it; KLayout's capm.2b_a keeps 1.2 from the plate grown by capm.3

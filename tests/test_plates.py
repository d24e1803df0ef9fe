import pytest

from cdc import plates

SCHEMATIC = """.subckt cdc_int1 V1 SENSE VSS
xnet SUM V1 SENSE VSS cdc_int1_net
xamp VSS SUM V1 VSS cdc_opamp1
.ends cdc_int1
"""

EXTRACTED = """.subckt cdc_int1 V1 SENSE VSS
X0 xnet_top xnet_xoffset_d[4] cap_cmim l=5.42u w=5.42u
X1 VSS SUM xnet_top VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
"""

DECK = """save xmod.xint1.xnet.top xmod.xint1.xnet.xoffset.d[4] xmod.xint1.sum xmod.xint2.xnet.c6b
foreach node xmod.xint1.xnet.top
"""


def test_schematic_probes_stay():
    assert plates.probe_names(DECK, SCHEMATIC) == {}


def test_extracted_probes_flatten():
    assert plates.probe_names(DECK, EXTRACTED) == {
        "xmod.xint1.xnet.top": "xmod.xint1.xnet_top",
        "xmod.xint1.xnet.xoffset.d[4]": "xmod.xint1.xnet_xoffset_d[4]",
    }


def test_extracted_net_missing_fails():
    with pytest.raises(ValueError, match="xnet_xref_d"):
        plates.probe_names(DECK + "save xmod.xint1.xnet.xref.d[0]\n", EXTRACTED)


def test_cell_missing_fails():
    with pytest.raises(ValueError, match="no cell cdc_int1"):
        plates.probe_names(DECK, ".subckt cdc_int2 A B\n.ends\n")

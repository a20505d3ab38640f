from measure import netlist

SCHEMATIC = """* cells
.subckt bias IBIAS VDD VSS
XM1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
.ends bias
.subckt tia_core INP INN TOP TON VGP VGN IB PDI PDIB VDD VSS
XM1P DP INP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8
.ends tia_core
"""

EXTRACTION = """.subckt tia_core INP INN TOP TON VGP VGN IB PDI PDIB VDD VSS
X0 VDD TOP fp fp sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
X1 dp INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
C0 INP VSS 30.7f
.ends
"""


def test_schematic_core():
    assert netlist.core_kind(SCHEMATIC) == "schematic"


def test_extracted_core():
    assert netlist.core_kind(EXTRACTION) == "extraction"


def test_no_core():
    assert netlist.core_kind(SCHEMATIC.split(".subckt tia_core")[0]) is None


def test_device_name_inside_another_word():
    assert netlist.core_kind(EXTRACTION.replace("X1 dp", "XM1PX dp")) == "extraction"

import pytest

from satbalun import netlist
from satbalun.netlist import NetlistError

CELLS = """* extracted cells
.SUBCKT bias vdd pd ibcg
XM1 ibcg pd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
.ENDS bias

.subckt BALUN_CORE IN CP CN IBCG IBCAS VDD VSS
* cg fingers, the second with drain and source swapped
XM1 cp IBCG in vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2 IN ibcg CP VSS sg13_lv_nmos w=2u
+ l=0.13u ng=1
xm3 x gcs vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ cs finger
xm4 VSS GCS X vss sg13_lv_nmos
+ w=4u
+ l=0.13u ng=1
xm5 cn ibcas x vss sg13_lv_nmos w=2u l=0.13u ng=1
xm6 in ibcg vdd vss sg13_lv_nmos w=2u l=0.13u ng=1
xm7 cp gcs in vss sg13_lv_nmos w=2u l=0.13u ng=1
xm8 cp ibcg in vdd sg13_lv_pmos w=2u l=0.13u ng=1
XC1 GCS in cap_cmim w=20u l=20u m=1
xc2 ibcg ibcas cap_cmim w=10u l=10u
XR1 cp vdd rppd w=1u l=4u
C1 cp vss 12.5f
R1 in vss 300
c2 x vss 3f
.ends

.subckt buffer inp gp outp sp vdd vss ibbuf
xm1 vdd gp outp outp sg13_lv_nmos w=8u l=0.13u
xm2 outp ibbuf sp vss sg13_lv_nmos w=4u l=0.13u
xc1 inp gp cap_cmim w=15u l=15u
.ends buffer
"""


@pytest.fixture
def core():
    return netlist.subckt(CELLS, "balun_core")


def test_subckt_reads_only_its_own_instances_in_lower_case(core):
    assert [instance.name for instance in core] == ["xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xc1", "xc2", "xr1"]
    first = core[0]
    assert first.nodes == ("cp", "ibcg", "in", "vss")
    assert first.model == "sg13_lv_nmos"
    assert first.params == {"w": "2u", "l": "0.13u", "ng": "1"}


def test_subckt_joins_continuation_lines(core):
    by_name = {instance.name: instance for instance in core}
    assert by_name["xm2"].nodes == ("in", "ibcg", "cp", "vss")
    assert by_name["xm2"].params == {"w": "2u", "l": "0.13u", "ng": "1"}
    assert by_name["xm4"].nodes == ("vss", "gcs", "x", "vss")
    assert by_name["xm4"].params == {"w": "4u", "l": "0.13u", "ng": "1"}
    assert by_name["xm3"].params == {"w": "4u", "l": "0.13u", "ng": "1"}


def test_subckt_name_in_any_case():
    assert [instance.name for instance in netlist.subckt(CELLS, "Buffer")] == ["xm1", "xm2", "xc1"]
    assert [instance.name for instance in netlist.subckt(CELLS, "BIAS")] == ["xm1"]


@pytest.mark.parametrize(
    "gate, channel, fingers",
    [
        ("ibcg", ("cp", "in"), ["xm1", "xm2"]),
        ("IBCG", ("IN", "CP"), ["xm1", "xm2"]),
        ("gcs", ("x", "vss"), ["xm3", "xm4"]),
        ("gcs", ("vss", "x"), ["xm3", "xm4"]),
        ("ibcas", ("cn", "x"), ["xm5"]),
        ("ibcas", ("x", "cn"), ["xm5"]),
    ],
)
def test_transistors_finds_every_finger_in_either_order(core, gate, channel, fingers):
    assert netlist.transistors(core, "sg13_lv_nmos", gate, channel) == fingers


def test_transistors_of_the_other_model_and_cell(core):
    assert netlist.transistors(core, "SG13_LV_PMOS", "ibcg", ("in", "cp")) == ["xm8"]
    buffer = netlist.subckt(CELLS, "buffer")
    assert netlist.transistors(buffer, "sg13_lv_nmos", "gp", ("vdd", "outp")) == ["xm1"]
    assert netlist.transistors(buffer, "sg13_lv_nmos", "ibbuf", ("outp", "sp")) == ["xm2"]


@pytest.mark.parametrize(
    "gate, channel",
    [("ibcg", ("cp", "vdd")), ("gcs", ("cn", "x")), ("ibcas", ("cp", "in")), ("nothing", ("cp", "in"))],
)
def test_transistors_refuses_when_none_match(core, gate, channel):
    with pytest.raises(NetlistError):
        netlist.transistors(core, "sg13_lv_nmos", gate, channel)


def test_transistors_refuses_a_device_without_four_nodes():
    instances = netlist.subckt(".subckt c a b\nxm1 a g b sg13_lv_nmos w=1u\n.ends\n", "c")
    with pytest.raises(NetlistError, match="four nodes"):
        netlist.transistors(instances, "sg13_lv_nmos", "g", ("a", "b"))


@pytest.mark.parametrize("nets, found", [(("in", "gcs"), ["xc1"]), (("gcs", "in"), ["xc1"]), (("IBCAS", "ibcg"), ["xc2"]), (("ibcg", "ibcas"), ["xc2"])])
def test_two_terminal_in_either_order(core, nets, found):
    assert netlist.two_terminal(core, "cap_cmim", nets) == found


def test_two_terminal_of_a_resistor_and_a_missing_capacitor(core):
    assert netlist.two_terminal(core, "rppd", ("vdd", "cp")) == ["xr1"]
    with pytest.raises(NetlistError):
        netlist.two_terminal(core, "cap_cmim", ("cp", "vss"))
    with pytest.raises(NetlistError):
        netlist.two_terminal(core, "cap_cmim", ("in", "ibcg"))


@pytest.mark.parametrize(
    "text, name, match",
    [
        (CELLS, "sensor", "no subcircuit"),
        (".subckt core a b\nxr1 a b rppd w=1u\n", "core", "no .ends"),
        (".subckt core a b\nxr1 a b rppd w=1u\n.ends\n.subckt core a b\n.ends\n", "core", "twice"),
        (".subckt core a b\n.subckt inner c\n.ends\n.ends\n", "core", "inside"),
        (".subckt core a b\nxr1 rppd w=1u l=2u\n.ends\n", "core", "bad instance"),
        (".subckt core a b\nx1 a\n.ends\n", "core", "bad instance"),
        ("+ a b\n.subckt core a b\n.ends\n", "core", "continuation"),
        (".subckt\n.ends\n", "core", "bad subcircuit"),
    ],
)
def test_subckt_refuses(text, name, match):
    with pytest.raises(NetlistError, match=match):
        netlist.subckt(text, name)


ROUTES = """.subckt wiring VDD VSS RFIN CP CN
X0 VDD VSS cap_cmim w=30u l=28u
Cw0 CN VSS 1.5f
Cw1 CP VSS 2e-15
Cw2 vss cp 0.5f
Cw3 CP CN 0.25f
Cw4 RFIN VDD 1f
.ends wiring
.subckt other CP VSS
C1 CP VSS 1p
.ends other
"""


@pytest.mark.parametrize("text, farads", [("10f", 10e-15), ("10fF", 10e-15), ("1.5meg", 1.5e6), ("2e-15", 2e-15), ("3", 3.0), (".5p", 0.5e-12), ("-4u", -4e-6)])
def test_value_reads_scale_suffixes(text, farads):
    assert netlist.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["ten", "", "f10", "1.2.3f"])
def test_value_refuses(text):
    with pytest.raises(NetlistError):
        netlist.value(text)


def test_wire_capacitances_sum_each_net_whichever_end():
    found = netlist.wire_capacitances(ROUTES, "wiring", ["CP", "CN", "RFIN"])
    assert found == pytest.approx({"cp": 2.75e-15, "cn": 1.75e-15, "rfin": 1e-15})


def test_wire_capacitances_refuse():
    with pytest.raises(NetlistError, match="no capacitor on outp"):
        netlist.wire_capacitances(ROUTES, "wiring", ["CP", "OUTP"])
    with pytest.raises(NetlistError, match="no subcircuit"):
        netlist.wire_capacitances(ROUTES, "satbalun", ["CP"])
    with pytest.raises(NetlistError):
        netlist.wire_capacitances(ROUTES.replace("0.5f", "big"), "wiring", ["CP"])
    with pytest.raises(NetlistError, match="bad capacitor"):
        netlist.wire_capacitances(ROUTES.replace("Cw1 CP VSS 2e-15", "Cw1 CP VSS"), "wiring", ["CP"])


# extracted devices against the schematic

SCHEMATIC = """.subckt core VDD VSS IN CP CN
xmcg CP IBCG IN VSS sg13_lv_nmos w=4u l=0.13u ng=2
xrcg1 VDD CPM VSS rppd w=4u l=2u
xrcg2 CPM CP VSS rppd w=4u l=2u
xmp2a CN PGATE VDD VDD sg13_lv_pmos w=2u l=1u
xmp2b CN PGATE VDD VDD sg13_lv_pmos w=2u l=1u
xccs IN GCS cap_cmim w=70u l=70u
.ends core
"""

EXTRACTED = """.subckt core VDD VSS IN CP CN
X0 in IBCG cp VSS sg13_lv_nmos w=2u l=0.13u
X1 cp IBCG in VSS sg13_lv_nmos w=2u l=0.13u
X2 net_53_48_12_12 VDD VSS rppd w=4u l=2u
X3 cp net_53_48_12_12 VSS rppd w=4u l=2u
X4 VDD VDD VSS rppd w=4u l=2u
X5 vdd pgate cn vdd sg13_lv_pmos w=2u l=1u
X6 cn pgate vdd vdd sg13_lv_pmos w=2u l=1u
X7 vdd vdd vdd vdd sg13_lv_pmos w=2u l=1u
X8 gcs in cap_cmim w=70u l=70u
Rfloat0 net_0_6_2_1 0 1e15
.ends core
"""


def test_match_known_answer():
    found = netlist.match(netlist.subckt(SCHEMATIC, "core"), netlist.subckt(EXTRACTED, "core"))
    assert found == {"xmcg": ["x0", "x1"], "xrcg1": ["x2"], "xrcg2": ["x3"], "xmp2a_xmp2b": ["x5", "x6"], "xccs": ["x8"]}


def test_match_does_not_depend_on_order():
    schematic = netlist.subckt(SCHEMATIC, "core")
    extracted = netlist.subckt(EXTRACTED, "core")

    def plain(found):
        return {"_".join(sorted(name.split("_"))): sorted(instances) for name, instances in found.items()}

    backwards = netlist.match(schematic[::-1], extracted[::-1])
    assert plain(backwards) == plain(netlist.match(schematic, extracted))
    assert backwards["xrcg2"] == ["x3"] and backwards["xrcg1"] == ["x2"]


def test_match_of_a_schematic_against_itself():
    schematic = netlist.subckt(SCHEMATIC, "core")
    found = netlist.match(schematic, schematic)
    assert found["xmp2a_xmp2b"] == ["xmp2a", "xmp2b"]
    assert found["xrcg1"] == ["xrcg1"]


@pytest.mark.parametrize(
    "extracted, message",
    [
        (EXTRACTED.replace("X8 gcs in", "X8 gcs vss"), "no extracted device for xccs"),
        (EXTRACTED.replace("X1 cp IBCG in", "X1 cp IBCG cn").replace("X0 in IBCG cp", "X0 in IBCG vss"), "no extracted device for xmcg"),
        (EXTRACTED.replace("X3 cp net_53_48_12_12", "X3 cp net_9"), "net cpm"),
        (EXTRACTED.replace("X4 VDD VDD VSS", "X4 VDD net_7 VSS").replace("X5", "X9 net_7 cp VSS rppd w=4u l=2u\nX5"), "more than one"),
        (EXTRACTED.replace("X5 vdd pgate cn vdd", "X5 vdd pgate cn"), "four nodes"),
        (".subckt core VDD VSS\n.ends core\n", "no device"),
    ],
)
def test_match_refuses(extracted, message):
    with pytest.raises(NetlistError, match=message):
        netlist.match(netlist.subckt(SCHEMATIC, "core"), netlist.subckt(extracted, "core"))


def test_match_refuses_an_empty_schematic():
    with pytest.raises(NetlistError, match="schematic holds no device"):
        netlist.match([], netlist.subckt(EXTRACTED, "core"))

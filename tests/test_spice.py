import os
import re
import threading

import pytest

from initap import spice

LOG = """
Circuit: lane
tpd                 =  5.742922e-12 targ=  1.755280e-10 trig=  1.697851e-10
gain_ps_per_v = 81.5
Error: measure  late  trig(TRIG) : out of interval
 .meas tran late trig v(n1) val=3 rise=2 targ v(n3) val=0.33 rise=2 failed!
"""


def test_figures_parsed():
    figures = spice.parse_figures(LOG, required=["tpd", "gain_ps_per_v"], may_fail=["late"])
    assert figures["tpd"] == pytest.approx(5.742922e-12)
    assert figures["gain_ps_per_v"] == pytest.approx(81.5)
    assert "late" not in figures


def test_failed_measure_is_an_error():
    with pytest.raises(spice.SimError, match="late"):
        spice.parse_figures(LOG, required=["tpd", "late"])


def test_missing_figure_is_an_error():
    with pytest.raises(spice.SimError, match="energy"):
        spice.parse_figures(LOG, required=["energy"])


def test_old_value_of_a_failed_measure_is_dropped():
    log = "late = 1.0e-12\nError: measure  late  trig(TRIG) : out of interval\n"
    assert "late" not in spice.parse_figures(log, may_fail=["late"])


def test_aborted_run_is_an_error():
    with pytest.raises(spice.SimError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n")
    spice.check_log("Warning: Model issue on line 99 :\n")


def test_unknown_corner():
    with pytest.raises(spice.SimError, match="nokit"):
        spice.corner("nokit")


def test_header_matches_corner():
    text = spice.header_text("ss")
    assert "7nm_SS.pm" in text and ".temp 105" in text and ".param vdd=0.665" in text


def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimError):
        spice.cells_netlist(["nokit_cell"], tmp_path / "cells.spice")


def test_ngspice_runs_a_known_divider(tmp_path):
    deck = """divider
v1 a 0 1.0
r1 a b 1k
r2 b 0 3k
.control
op
echo "vb = $&v(b)"
.endc
.end
"""
    figures, _ = spice.run(deck, tmp_path, "divider", required=["vb"])
    assert figures["vb"] == pytest.approx(0.75, rel=1e-6)


def test_ngspice_error_fails(tmp_path):
    deck = "broken\nx1 a b nosuchcell\n.tran 1p 10p\n.end\n"
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path, "broken")


def test_ground_alias_becomes_the_ground_node():
    deck = ("title\n.include /lib/vss.sp\nVss vss 0 0\nXa a b vss cell\nR1 a vss 10\n"
            "C1 x.vss vss_1 1f\n.meas tran y find v(vss) at=1n\n")
    text = spice.ground_vss(deck)
    assert "Vss vss" not in text and "Xa a b 0 cell" in text and "R1 a 0 10" in text
    assert ".include /lib/vss.sp" in text and "C1 x.vss vss_1 1f" in text
    assert spice.ground_vss("title\nR1 a vss 10\n") == "title\nR1 a vss 10\n"


GATES_NETLIST = """.subckt cellx in out vdd vss
Nin_p n1 in vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15}
Nin_n n1 in vss vss nmos_lvt l=20n nfin=3
Nother out n1 vss vss nmos_lvt l=20n nfin=8
Nr_p rr in vdd vdd pmos_lvt l=20n nfin=16
.ends cellx
.subckt celly in out vdd vss
Ny out in vss vss nmos_slvt l=20n nfin=5
.ends celly
"""


def test_gate_devices_lists_only_the_port_gates_of_that_cell():
    found = spice.gate_devices(GATES_NETLIST, "cellx", "in")
    assert found == [("in_p", "pmos_lvt", 3, "vdd"), ("in_n", "nmos_lvt", 3, "vss"), ("r_p", "pmos_lvt", 16, "vdd")]
    assert spice.gate_devices(GATES_NETLIST, "celly", "in") == [("y", "nmos_slvt", 5, "vss")]


def test_gate_devices_refuses_a_missing_cell_or_port():
    with pytest.raises(spice.SimError):
        spice.gate_devices(GATES_NETLIST, "cellz", "in")
    with pytest.raises(spice.SimError):
        spice.gate_devices(GATES_NETLIST, "cellx", "nosuch")


def test_port_load_takes_every_gate_on_the_port_times_the_cells():
    text = spice.port_load(GATES_NETLIST, "cellx", "in", "ld_", "net", 4)
    assert "Nld_in_p ld_in_p_d net vdd vdd pmos_lvt l=20n nfin=12 " in text
    assert "Nld_in_n ld_in_n_d net vss vss nmos_lvt l=20n nfin=12 " in text
    assert "Nld_r_p ld_r_p_d net vdd vdd pmos_lvt l=20n nfin=64 " in text
    assert text.count("\n") == 3
    # a switch's source is a node of the cell: its load goes to vss
    switch = ".subckt cellw s xa cap vdd vss\nNsw xa s cap vss nmos_slvt l=20n nfin=3\n.ends cellw\n"
    assert "Nld_sw ld_sw_d net vss vss nmos_slvt l=20n nfin=6 " in spice.port_load(switch, "cellw", "s", "ld_", "net", 2)


def test_device_fins_read_from_a_cell():
    text = (".subckt inv a y vdd vss\n"
            "Nup y a vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.458e-15}\n"
            "Ndn y a vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15}\n.ends\n")
    assert spice.device_fins(text, "inv", "up") == 6
    assert spice.device_fins(text, "inv", "dn") == 4
    with pytest.raises(spice.SimError):
        spice.device_fins(text, "inv", "mid")
    with pytest.raises(spice.SimError):
        spice.device_fins(text, "buf", "up")


RX_CELLS = ["rx_term", "rx_dvtc", "rx_tline", "rx_tbuf", "rx_pd", "rx_dcopy", "rx_dmx", "rx_ckrx", "rx_ckbuf", "rx"]
TX_CELLS = ["tx_mux2", "tx_mux2hr", "tx_predrv", "tx_sst", "tx_level", "tx_ckbuf", "tx"]


@pytest.mark.parametrize("top, cells", [("rx", RX_CELLS), ("tx", TX_CELLS)])
def test_no_net_of_the_pin_has_two_drivers(top, cells):
    text = "".join((spice.ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)
    assert spice.shared_drivers(text, top) == {}


INVERTERS = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends
.subckt top a b y vdd vss
xi1 a y vdd vss inv
xi2 b y vdd vss inv
xi3 y z vdd vss inv
.ends
"""


def test_a_net_named_twice_as_an_output_is_found():
    assert spice.shared_drivers(INVERTERS, "top") == {"y": ["xi1", "xi2"]}


def test_shared_drivers_refuse_an_unknown_cell_or_a_short_instance():
    with pytest.raises(spice.SimError, match="unknown subcircuit"):
        spice.shared_drivers(INVERTERS.replace("xi3 y z vdd vss inv", "xi3 y z vdd vss nand"), "top")
    with pytest.raises(spice.SimError, match="nets for"):
        spice.shared_drivers(INVERTERS.replace("xi3 y z vdd vss inv", "xi3 y vdd vss inv"), "top")
    with pytest.raises(spice.SimError, match="no subcircuit"):
        spice.shared_drivers(INVERTERS, "nokit")


def test_spiceinit_is_never_seen_partial(tmp_path):
    """Decks started side by side in one folder each write the folder's .spiceinit while the others'
    ngspice reads it: a reader must only ever find a whole file (the old form, truncate and rewrite,
    let a reader find it empty, and a deck then ran without the BSIM-CMG model)."""
    path = tmp_path / ".spiceinit"
    path.write_text("an older .spiceinit\n")
    spice.write_spiceinit(tmp_path)
    whole = path.read_text()
    assert "osdi" in whole
    seen = set()
    stop = threading.Event()

    def writer():
        while not stop.is_set():
            spice.write_spiceinit(tmp_path)

    def rewriter():
        # forces the replace path: another content appears atomically, as a changed OSDI path would
        for _ in range(300):
            temporary = tmp_path / ".other"
            temporary.write_text("an older .spiceinit\n")
            os.replace(temporary, path)
            spice.write_spiceinit(tmp_path)

    threads = [threading.Thread(target=writer) for _ in range(2)] + [threading.Thread(target=rewriter)]
    for thread in threads:
        thread.start()
    for _ in range(20000):
        seen.add(path.read_text())
    stop.set()
    for thread in threads:
        thread.join()
    assert seen <= {whole, "an older .spiceinit\n"}
    assert not list(tmp_path.glob(".spiceinit.*"))


@pytest.mark.parametrize("cell", ["rx_tline", "rx_tbuf"])
def test_every_trim_coarse_and_tap34_cap_has_its_own_reset_device(cell):
    text = (spice.ROOT / "spice" / f"{cell}.sp").read_text()
    caps = re.findall(r"^C(?:tr|co|w[34][hml])\d\s+(\S+)\s+vss\s", text, re.MULTILINE)
    # each cell's own code (5 trim or 6 coarse bits), its half of the other code's upper bits (5 or 4),
    # and the banks of taps 3 and 4
    assert len(caps) == 10 + 18
    for net in caps:
        assert re.search(rf"^N\w+\s+{net}\s+rr\s+vss\s+vss\s+nmos_lvt\s", text, re.MULTILINE), net


def test_header_takes_a_crossed_corner():
    text = spice.header_text("ff", {"temp": 105, "vdd": 0.665, "cspread": 1.15})
    assert ".temp 105\n" in text and ".param vdd=0.665\n" in text and ".param cspread=1.15\n" in text
    assert "7nm_FF.pm" in text


@pytest.mark.parametrize("items", [["temp"], ["=1"], ["vdd=high"]])
def test_malformed_at_is_an_error(items):
    with pytest.raises(spice.SimError):
        spice.at_settings(items)


def test_unknown_setting_is_an_error():
    with pytest.raises(spice.SimError):
        spice.header_text("tt", {"nokit": 1.0})

import importlib.util
import sys
from pathlib import Path

import pytest

from pirl import divider
from pirl.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# self-checking bench

def test_check_counts_of_clean_run():
    run = divider.parse_check(case("div8_check_clean.txt"))
    assert run.failures == 0
    assert run.checks == 46232
    assert run.mismatches == []
    assert "every forced state entered the count within 5 clocks, the slowest from 1001" in run.notes


def test_check_counts_of_run_without_correction():
    run = divider.parse_check(case("div8_check_no_correction.txt"))
    assert run.failures == 8
    assert len(run.mismatches) == 8
    assert run.mismatches[0].startswith("state 0010 is still outside the count")


def test_check_without_final_line_fails():
    lines = case("div8_check_clean.txt").splitlines()
    with pytest.raises(MeasurementError, match="not 'failures N'"):
        divider.parse_check("\n".join(lines[:-1]) + "\n")


def test_check_with_garbled_final_line_fails():
    for final in ["failures", "failures two", "failures = 0", "failures 0 1", "failure 0"]:
        with pytest.raises(MeasurementError):
            divider.parse_check(replaced(case("div8_check_clean.txt"), "failures 0", final))


def test_check_of_empty_output_fails():
    with pytest.raises(MeasurementError, match="printed nothing"):
        divider.parse_check("\n\n")


def test_check_count_must_agree_with_mismatch_lines():
    with pytest.raises(MeasurementError, match="8 mismatch lines"):
        divider.parse_check(replaced(case("div8_check_no_correction.txt"), "failures 8", "failures 7"))


def test_check_with_unknown_line_fails():
    text = replaced(case("div8_check_clean.txt"), "checks 46232", "checks 46232\nVCD warning: no dump file")
    with pytest.raises(MeasurementError, match="not understood"):
        divider.parse_check(text)


def test_check_without_comparisons_fails():
    with pytest.raises(MeasurementError, match="no comparison"):
        divider.parse_check(replaced(case("div8_check_clean.txt"), "checks 46232", "checks 0"))
    with pytest.raises(MeasurementError, match="0 'checks N' lines"):
        divider.parse_check(replaced(case("div8_check_clean.txt"), "checks 46232\n", ""))


def test_failures_sum_over_seeds_in_both_orders():
    clean = divider.parse_check(case("div8_check_clean.txt"))
    faulty = divider.parse_check(case("div8_check_no_correction.txt"))
    assert divider.total_failures({"seed1": clean, "seed2": faulty}) == 8
    assert divider.total_failures({"seed1": faulty, "seed2": clean}) == 8
    assert divider.total_failures({"seed1": faulty, "seed2": faulty}) == 16


# reset test

def test_reset_counts_of_clean_run():
    run = divider.parse_reset(case("div8_reset_clean.txt"))
    assert (run.unknown, run.samples, run.initial) == (0, 88132, "x")


def test_reset_counts_of_flops_without_reset():
    run = divider.parse_reset(case("div8_reset_no_reset.txt"))
    assert (run.unknown, run.samples) == (88132, 88132)
    assert run.shown[0] == "fb is x at 11250 ps"


def test_reset_without_final_line_fails():
    text = replaced(case("div8_reset_clean.txt"), "unknown_outputs 0\n", "")
    with pytest.raises(MeasurementError, match="not 'unknown_outputs N'"):
        divider.parse_reset(text)


def test_reset_with_garbled_final_line_fails():
    for final in ["unknown_outputs", "unknown_outputs -1", "unknown_outputs 0x", "unknown 0"]:
        with pytest.raises(MeasurementError):
            divider.parse_reset(replaced(case("div8_reset_clean.txt"), "unknown_outputs 0", final))


def test_reset_must_start_unknown():
    with pytest.raises(MeasurementError, match="did not start unknown"):
        divider.parse_reset(replaced(case("div8_reset_clean.txt"), "initial_fb x", "initial_fb 0"))


def test_reset_without_samples_fails():
    with pytest.raises(MeasurementError, match="no sample"):
        divider.parse_reset(replaced(case("div8_reset_clean.txt"), "samples 88132", "samples 0"))


def test_reset_count_beyond_samples_fails():
    text = replaced(case("div8_reset_no_reset.txt"), "unknown_outputs 88132", "unknown_outputs 88133")
    with pytest.raises(MeasurementError, match="88133 unknown samples of 88132"):
        divider.parse_reset(text)


def test_unknown_outputs_sum_rtl_and_gates_in_both_orders():
    clean = divider.parse_reset(case("div8_reset_clean.txt"))
    faulty = divider.parse_reset(case("div8_reset_no_reset.txt"))
    assert divider.total_unknown({"rtl": clean, "gates": faulty}) == 88132
    assert divider.total_unknown({"rtl": faulty, "gates": clean}) == 88132
    assert divider.total_unknown({"rtl": faulty, "gates": faulty}) == 2 * 88132


# runner

def test_runner_needs_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert divider.main([]) == 1
    assert "error: SIGNOFF_DIR is not set" in capsys.readouterr().out


def test_runner_needs_the_flows_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(divider, "NETLIST", "build/no_such_div8.v")
    assert divider.main([]) == 1
    assert "the flow's final netlist, is missing" in capsys.readouterr().out


# netlist of the routed divider

SPEC = importlib.util.spec_from_file_location("div8_spice", Path(__file__).parent.parent / "scripts/div8_spice.py")
div8_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(div8_spice)

KIT = """\
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VPWR CLK a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
.subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VPWR CLK a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VPWR A a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
X0 VPWR A a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42
+ l=0.15
.ends
.subckt sky130_fd_sc_hd__decap_4 VGND VNB VPB VPWR
X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.59
X1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.59
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

NETLIST = """\
module div8 (clk,
    fb,
    rst_n);
 input clk;
 output fb;
 input rst_n;

 wire net1;
 wire net2;
 wire [1:0] stage;

 sky130_fd_sc_hd__buf_1 input1 (.A(rst_n),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 \\stage[0]$_DFF_PN0_  (.D(net2),
    .Q(stage[0]),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_2 _7_ (.D(stage[0]),
    .Q(net2),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__buf_4 place2 (.A(net2),
    .X(fb));
endmodule
"""

DEF = """\
DESIGN div8 ;
COMPONENTS 7 ;
    - DECAP_0 sky130_fd_sc_hd__decap_4 + SOURCE DIST + PLACED ( 5060 5440 ) N ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 6900 5440 ) N ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 7360 5440 ) N ;
    - _7_ sky130_fd_sc_hd__dfrtp_2 + PLACED ( 7820 5440 ) N ;
    - input1 sky130_fd_sc_hd__buf_1 + PLACED ( 17480 5440 ) N ;
    - place2 sky130_fd_sc_hd__buf_4 + PLACED ( 20240 5440 ) N ;
    - stage\\[0\\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1
      + PLACED ( 5060 10880 ) FS ;
END COMPONENTS
END DESIGN
"""

SUBCIRCUIT = [
    ".subckt div8 clk rst_n fb vdd vss",
    "xinput1 rst_n vss vss vdd vdd net1 sky130_fd_sc_hd__buf_1",
    "xstage_0__DFF_PN0_ clk net2 net1 vss vss vdd vdd stage_0 sky130_fd_sc_hd__dfrtp_1",
    "x_7_ clk stage_0 net1 vss vss vdd vdd net2 sky130_fd_sc_hd__dfrtp_2",
    "xplace2 net2 vss vss vdd vdd fb sky130_fd_sc_hd__buf_4",
    "xDECAP_0 vss vss vdd vdd sky130_fd_sc_hd__decap_4",
    ".ends",
]


def written(tmp_path, netlist=NETLIST, placed=DEF):
    paths = {name: tmp_path / name for name in ("div8.v", "div8.def", "kit.spice")}
    for (name, path), text in zip(paths.items(), (netlist, placed, KIT)):
        path.write_text(text)
    return paths


def spice_lines(tmp_path, netlist=NETLIST, placed=DEF):
    paths = written(tmp_path, netlist, placed)
    output = tmp_path / "div8.spice"
    arguments = ["div8_spice.py", str(paths["div8.v"]), str(paths["div8.def"]), str(paths["kit.spice"]), str(output)]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sys, "argv", arguments)
        div8_spice.main()
    return [line for line in output.read_text().splitlines() if not line.startswith("*")]


def test_spice_of_known_netlist_keeps_every_instance_and_the_decap(tmp_path):
    assert spice_lines(tmp_path) == SUBCIRCUIT


def test_kit_pin_orders_and_devices():
    kit = div8_spice.read_kit_text(KIT)
    assert kit["sky130_fd_sc_hd__buf_4"] == {"pins": ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "devices": 1}
    assert kit["sky130_fd_sc_hd__decap_4"]["devices"] == 2
    assert kit["sky130_fd_sc_hd__tapvpwrvgnd_1"] == {"pins": ["VGND", "VPWR"], "devices": 0}


def test_fb_driver_of_known_netlist():
    _, instances = div8_spice.parse_verilog(NETLIST, "div8")
    driver = div8_spice.fb_driver(instances)
    assert (driver["name"], driver["cell"]) == ("place2", "sky130_fd_sc_hd__buf_4")


def test_weaker_fb_driver_fails(tmp_path):
    netlist = replaced(NETLIST, "sky130_fd_sc_hd__buf_4 place2", "sky130_fd_sc_hd__buf_1 place2")
    placed = replaced(DEF, "place2 sky130_fd_sc_hd__buf_4", "place2 sky130_fd_sc_hd__buf_1")
    with pytest.raises(SystemExit, match="weaker than a dfrtp_2"):
        spice_lines(tmp_path, netlist, placed)


@pytest.mark.parametrize("old, new, message", [
    (".Q(net2),\n    .RESET_B(net1)", ".Q(net2),\n    .RESET_B()", "RESET_B of _7_ .* is not connected"),
    (".D(net2)", ".D(1'b0)", "not a single net"),
    (".D(net2)", ".D(\\stage_0 )", "both stage_0"),
    ("sky130_fd_sc_hd__buf_1 input1", "sky130_fd_sc_hd__conb_1 input1", "not a cell of the kit"),
    (" wire net1;", " assign fb = net2;", "assign"),
])
def test_netlist_that_cannot_be_written_fails(tmp_path, old, new, message):
    with pytest.raises(SystemExit, match=message):
        spice_lines(tmp_path, netlist=replaced(NETLIST, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("    - place2 sky130_fd_sc_hd__buf_4 + PLACED ( 20240 5440 ) N ;\n", "", "not in the DEF"),
    ("DECAP_0 sky130_fd_sc_hd__decap_4", "DECAP_0 sky130_fd_sc_hd__buf_4", "has pins"),
    ("COMPONENTS 7 ;", "COMPONENTS 7", "COMPONENTS"),
])
def test_def_that_disagrees_with_the_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(SystemExit, match=message):
        spice_lines(tmp_path, placed=replaced(DEF, old, new))


def test_net_names_start_with_a_letter():
    assert div8_spice.net_name("_0_") == "n_0_"
    assert div8_spice.net_name("stage[1]") == "stage_1"
    assert div8_spice.net_name("clknet_0_clk") == "clknet_0_clk"

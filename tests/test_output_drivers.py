import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import output_drivers  # noqa: E402

SCRIPT = os.path.join(ROOT, "flow", "output_drivers.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")
LIBERTY = os.path.join(CASES, "cells.lib")
CLEAN = os.path.join(CASES, "outputs_from_flops.v")
NOR = os.path.join(CASES, "en_from_nor.v")


def run_script(netlist, liberty=LIBERTY, ports=("en", "ready")):
    arguments = ["--netlist", str(netlist), "--liberty", str(liberty)]
    for port in ports:
        arguments += ["--port", port]
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def sources(netlist_text, ports=("en", "ready")):
    return output_drivers.output_sources(netlist_text, [open(LIBERTY).read()], ports)


def clean_text():
    return open(CLEAN).read()


def test_flops_behind_output_buffers_pass():
    result = run_script(CLEAN)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["outputs_not_from_flops = 0"]


def test_en_from_a_nor_of_two_flops_fails():
    result = run_script(NOR)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["outputs_not_from_flops = 1"]
    assert "en is driven by sg13g2_nor2_1 _012_" in result.stderr
    assert sources(open(NOR).read()) == {"en": "sg13g2_nor2_1 _012_ pin Y", "ready": None}


def test_each_port_is_traced_on_its_own():
    assert sources(open(NOR).read(), ports=("ready",)) == {"ready": None}
    assert sources(open(NOR).read(), ports=("en",)) == {"en": "sg13g2_nor2_1 _012_ pin Y"}


def test_both_outputs_decoded_count_two():
    text = clean_text().replace(".A(net13),\n    .X(ready)", ".A(_001_),\n    .X(ready)")
    text = text.replace(".A(net12),\n    .X(en)", ".A(_000_),\n    .X(en)")
    assert sources(text) == {"en": "sg13g2_nor2_1 _010_ pin Y", "ready": "sg13g2_nor2_1 _011_ pin Y"}


def test_inverter_is_not_a_buffer():
    text = clean_text().replace("sg13g2_buf_1 output12 (.A(net12),\n    .X(en))",
                                "sg13g2_inv_1 output12 (.A(net12),\n    .Y(en))")
    assert sources(text)["en"] == "sg13g2_inv_1 output12 pin Y"


def test_latch_is_not_a_flop():
    text = clean_text().replace(
        "sg13g2_dfrbpq_1 \\en$_DFF_PN0_  (.RESET_B(net1),\n    .D(_000_),\n    .Q(net12),\n    .CLK(clknet_0_clk));",
        "sg13g2_dllr_1 \\en$_DLATCH_  (.D(_000_),\n    .GATE_N(clknet_0_clk),\n    .Q(net12));")
    assert sources(text)["en"] == "sg13g2_dllr_1 \\en$_DLATCH_ pin Q"


def test_inverted_flop_output_and_assign_pass():
    text = clean_text().replace(
        "sg13g2_dfrbpq_1 \\en$_DFF_PN0_  (.RESET_B(net1),\n    .D(_000_),\n    .Q(net12),",
        "sg13g2_dfrbp_1 \\en$_DFF_PN0_  (.RESET_B(net1),\n    .D(_000_),\n    .Q_N(net12),")
    text = text.replace(".X(en));", ".X(net20));\n assign en = net20;")
    assert sources(text) == {"en": None, "ready": None}


@pytest.mark.parametrize(
    "old, new",
    [
        ("endmodule", ""),
        (".X(en));", ".X(en))"),
        ("sg13g2_buf_1 output13", "sg13g2_buf_9 output13"),
        (".X(ready));", ".Y(ready));"),
        (".X(ready));", ".X(ready), .X(en));"),
        (".Y(_001_));", ".Y(net13));"),
        (" output ready;\n", ""),
        (".A(net13),\n    .X(ready)", ".A(net30),\n    .X(ready)"),
        (".A(net13),", "net13,"),
        ("module lingm_seq", "modul lingm_seq"),
    ],
)
def test_garbled_netlist_fails(tmp_path, old, new):
    text = clean_text()
    assert old in text
    path = tmp_path / "6_final.v"
    path.write_text(text.replace(old, new))
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_loop_of_buffers_fails():
    text = clean_text().replace(".A(net13),\n    .X(ready)", ".A(net31),\n    .X(ready)")
    text = text.replace("endmodule", " sg13g2_buf_1 loop1 (.A(ready),\n    .X(net31));\nendmodule")
    with pytest.raises(output_drivers.NetlistError):
        sources(text)


def test_missing_files_fail(tmp_path):
    assert run_script(tmp_path / "6_final.v").returncode != 0
    result = run_script(CLEAN, liberty=tmp_path / "cells.lib")
    assert result.returncode != 0
    assert result.stdout == ""


def test_buffer_without_its_function_is_not_trusted(tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text(open(LIBERTY).read().replace('      function : "A";\n', "", 1))
    result = run_script(CLEAN, liberty=path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["outputs_not_from_flops = 2"]


@pytest.mark.parametrize("old, new", [("library (cells) {", "library cells {"), ("  }\n}\n", "  }\n"), ("(delay_2x2) {", "(delay_2x2) ")])
def test_garbled_liberty_fails(tmp_path, old, new):
    text = open(LIBERTY).read()
    assert old in text
    path = tmp_path / "cells.lib"
    path.write_text(text.replace(old, new))
    result = run_script(CLEAN, liberty=path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_liberty_fails(tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text("")
    assert run_script(CLEAN, liberty=path).returncode != 0

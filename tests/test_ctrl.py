# ==============================================================================
# test_ctrl.py  Controller RTL against a reference model
# ==============================================================================
import pathlib
import random
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "nectile_ctrl.sv", ROOT / "rtl" / "nectile_ctrl_cosim.sv"]
DECK = ROOT / "benches" / "blocks" / "ctrl_cosim.sp"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


# ------------------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------------------

def reference(steps):
    """Expected wrapper outputs for each (clk, en, we, addr, din) step."""
    en_l = read_q = write_q = addr_q = din_l = 0
    expected = []
    for clk, en, we, addr, din in steps:
        if not clk:
            en_l = en
            read_q = en & (1 - we)
            write_q = en & we
            addr_q = addr
            din_l = din if en else 0
        pre_n = 1 - ((en & (1 - clk)) | (clk & write_q))
        park = 1 - (en | en_l)
        addr_en = en | en_l
        controls = (addr_q << 5) | (addr_en << 4) | (read_q << 3) | (write_q << 2) | (pre_n << 1) | park
        expected.append((controls, din_l))
    return expected


def stimulus(count, seed):
    generator = random.Random(seed)
    steps = []
    clk = 1
    for index in range(count):
        if index % 3 == 0:
            clk = 1 - clk
        steps.append((clk, generator.randint(0, 1), generator.randint(0, 1),
                      generator.randrange(64), generator.getrandbits(32)))
    return steps


def bench_source(steps):
    lines = ["`timescale 1ps/1ps", "module tb;", "  logic [8:0] in_ctrl;", "  logic [31:0] in_data;",
             "  wire [10:0] out_ctrl;", "  wire [31:0] out_data;",
             "  nectile_ctrl_cosim dut (.in_ctrl, .in_data, .out_ctrl, .out_data);", "  initial begin"]
    for clk, en, we, addr, din in steps:
        lines.append(f"    in_ctrl = 9'h{(clk << 8) | (en << 7) | (we << 6) | addr:03x}; in_data = 32'h{din:08x};")
        lines.append('    #10 $display("%h %h", out_ctrl, out_data);')
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@needs_icarus
def test_wrapper_matches_reference(tmp_path):
    steps = stimulus(600, seed=7)
    bench = tmp_path / "tb.sv"
    bench.write_text(bench_source(steps))
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, RTL), str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    seen = [line.split() for line in result.stdout.splitlines() if len(line.split()) == 2]
    assert len(seen) == len(steps)
    for index, ((controls, din_l), (got_controls, got_data)) in enumerate(zip(reference(steps), seen)):
        assert int(got_controls, 16) == controls, f"step {index}: controls"
        assert int(got_data, 16) == din_l, f"step {index}: din_l"


def test_reference_never_mixes_read_and_write():
    for controls, _ in reference(stimulus(600, seed=11)):
        read, write = (controls >> 3) & 1, (controls >> 2) & 1
        assert not (read and write)


def test_reference_park_follows_en_pin():
    # idle, then en rises in the high phase: park falls with en, not at the fall
    steps = [(0, 0, 0, 0, 0), (1, 0, 0, 0, 0), (1, 1, 0, 5, 0), (0, 1, 0, 5, 0), (1, 1, 0, 5, 0),
             (1, 0, 0, 0, 0), (0, 0, 0, 0, 0)]
    park = [controls & 1 for controls, _ in reference(steps)]
    assert park == [1, 1, 0, 0, 0, 0, 1]


@needs_icarus
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_cosim_smoke_deck(tmp_path):
    from nectile import spice

    # The deck finds the controller under $ROOT, which signoff fills in.
    (tmp_path / "ctrl").mkdir()
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "ctrl" / "nectile_ctrl_cosim.vvp"),
                    *map(str, RTL)], check=True)
    deck = DECK.read_text().replace("$ROOT/build/ctrl", str(tmp_path / "ctrl"))
    log = spice.run(deck, tmp_path / "sim" / "ctrl_cosim.tt", spice.condition("tt"), stdcells=True)
    assert spice.figures(log)["ctrl_mismatches"] == 0

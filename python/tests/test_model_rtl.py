import math
import shutil
import subprocess

import pytest

from jarasyncsar import model_bench
from jarasyncsar.levels import LSB
from jarasyncsar.model_params import NAMES, write_parameters

TESTBENCH = """`timescale 1ns / 1ps
module model_rtl_tb;
  real vinp, vinn, vrefp, vrefn, vcm, vdd, vss;
  logic track;
  logic [7:0] dp, dn;
  logic done;
  real levels [0:{last}];
  integer n;
  sar_adc_model dut (.*);
  initial begin
{levels}
    vdd = 1.8; vss = 0.0; vcm = 0.9; vrefp = 1.4; vrefn = 0.4;
    track = 1'b1;
    for (n = 0; n <= {last}; n++) begin
      vinp = vcm + levels[n] / 2.0;
      vinn = vcm - levels[n] / 2.0;
      #15.625 track = 1'b0;
      #46.875 $display("%b %b %b", done, dp, dn);
      track = 1'b1;
    end
    #1 $display("%b %b %b", done, dp, dn);
    $finish;
  end
endmodule
"""


def simulate(tmp_path, levels, plusargs=()):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    bench = tmp_path / "model_rtl_tb.sv"
    bench.write_text(TESTBENCH.format(last=len(levels) - 1,
                                      levels="\n".join(f"    levels[{i}] = {v!r};" for i, v in enumerate(levels))))
    binary = tmp_path / "model_rtl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model_bench.MODEL), str(bench)], check=True)
    return subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)


def run(tmp_path, levels, plusargs=()):
    result = simulate(tmp_path, levels, plusargs)
    assert result.returncode == 0 and "FATAL" not in result.stdout + result.stderr
    lines = result.stdout.splitlines()
    codes = [line.split() for line in lines if len(line.split()) == 3 and line[0] in "01"]
    return result.stdout, [model_bench.decode(done == "1", int(p, 2), int(n, 2)) for done, p, n in codes]


def test_ideal_model_is_an_ideal_quantizer(tmp_path):
    codes = [3, 60, 127, 128, 200, 252]
    printed, found = run(tmp_path, [(code - 127.5) * LSB for code in codes])
    assert "ideal nominal parameters" in printed
    assert "full_scale_v = 2.000000" in printed
    assert [code for code, _ in found[:-1]] == codes
    assert not any(timed_out for _, timed_out in found[:-1])
    # track high clears every rail
    assert found[-1] == (0b10000000, True)


def test_input_on_a_threshold_stalls_until_track_rises(tmp_path):
    # 0 V is the sign threshold and 0.5 V the threshold of bit 6 after a 1
    printed, found = run(tmp_path, [0.0, 0.5])
    assert found[0] == (0b10000000, True)
    assert found[1] == (0b11000000, True)


def test_parameter_file_sets_offset_and_full_scale(tmp_path):
    values = {name: 0.0 for name in NAMES}
    values.update({f"cap_share_{bit}": 2 ** (bit - 1) / 128 for bit in range(1, 8)})
    values.update(parasitic_ratio=0.25, sign_cycle_s=3e-9, bit_cycle_s=3e-9, regeneration_tau_s=100e-12,
                  regeneration_ref_v=LSB / 2, clear_delay_s=0.5e-9)
    path = tmp_path / "model_params.txt"
    step = 2 * 1.0 / 1.25 / 256  # LSB of this full scale
    write_parameters(path, values)
    printed, found = run(tmp_path, [1.5 * step], [f"+sar_params={path}"])
    assert "full_scale_v = 1.600000" in printed
    assert found[0] == (129, False)
    # an offset of 3 LSB moves the same input 3 codes down
    values["comparator_offset_v"] = 3 * step
    write_parameters(path, values)
    printed, found = run(tmp_path, [1.5 * step], [f"+sar_params={path}"])
    assert found[0] == (126, False)


def test_unknown_parameter_is_fatal(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("cap_share_8 0.5\n")
    result = simulate(tmp_path, [0.1], [f"+sar_params={path}"])
    assert "unknown parameter cap_share_8" in result.stdout + result.stderr
    assert result.returncode != 0


def test_short_parameter_file_is_fatal(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("cap_share_7 0.5\n")
    result = simulate(tmp_path, [0.1], [f"+sar_params={path}"])
    assert "1 parameters" in result.stdout + result.stderr
    assert result.returncode != 0

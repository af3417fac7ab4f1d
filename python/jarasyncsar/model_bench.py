"""The model's row: SNDR and SFDR on a near-Nyquist sine, and the runs of the model that the DC-level bench shares."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.fft import spectrum_figures  # noqa: E402
from jarasyncsar.levels import Schedule  # noqa: E402
from jarasyncsar.model_params import (ROOT, CircuitError, Corner, SimulationError, bench_conditions,  # noqa: E402
                                      measure, write_parameters)
from jarasyncsar.records import RecordError, emit  # noqa: E402

MODEL = ROOT / "rtl" / "sar_adc_model.sv"

# Coherent record: a prime number of cycles in 8192 samples puts the sine next to
# Nyquist and spreads the quantization error over many bins.
SINE_POINTS = 8192
SINE_CYCLES = 4093
SINE_AMPLITUDE = 10 ** (-1 / 20)  # differential peak, V, -1 dBFS of the nominal 2 Vpp
RATE = Schedule(16)
INPUT_STEP_NS = 0.0625  # input updates in track, a whole number in the window


# MODEL RUNS

def decode(done, positive, negative):
    """Code of one conversion as the control registers it, and whether it timed out.

    Each bit is dual rail. An unresolved bit is forced as the control forces it: the
    first one to 1 and every later one to 0.
    """
    code = 0
    forced = False
    for bit in range(7, -1, -1):
        p, n = positive >> bit & 1, negative >> bit & 1
        if p and n:
            raise RecordError(f"bit {bit} has both rails set")
        if not p and not n:
            if not forced:
                code |= 1 << bit
            forced = True
        elif p and not forced:
            code |= 1 << bit
    return code, forced or not done


def read_model_codes(path, count):
    """model_codes.txt: 'done dp dn' a line, dp and dn as binary."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no model codes")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 3 or words[0] not in ("0", "1") or not all(re.fullmatch(r"[01]{8}", word) for word in words[1:]):
            raise RecordError(f"{path}:{number}: bad line {line!r}")
        found.append(decode(words[0] == "1", int(words[1], 2), int(words[2], 2)))
    if len(found) != count:
        raise RecordError(f"{path}: {len(found)} conversions, expected {count}")
    return found


TESTBENCH = """`timescale 1ns / 1fs
module {name};
  real vinp, vinn, vrefp, vrefn, vcm, vdd, vss;
  logic track;
  logic [7:0] dp, dn;
  logic done;
  integer file, n, i;
  real differential;
{declarations}  sar_adc_model dut (.*);
  initial begin
    vdd = {vdd};
    vss = 0.0;
    vcm = {vcm};
    vrefp = {vrefp};
    vrefn = {vrefn};
    vinp = vcm;
    vinn = vcm;
    track = 1'b1;
    file = $fopen("model_codes.txt", "w");
{body}
    $fclose(file);
    $finish;
  end
endmodule
"""

SINE_BODY = """    // one extra conversion first, while the top plates leave zero
    for (n = 0; n <= {points}; n++) begin
      for (i = 0; i < {steps}; i++) begin
        differential = {amplitude} * $sin(6.283185307179586 * {frequency} * ($realtime - {window}) * 1e-9);
        vinp = vcm + differential / 2.0;
        vinn = vcm - differential / 2.0;
        #{step};
      end
      track = 1'b0;
      #{hold};
      if (n > 0) $fwrite(file, "%b %b %b\\n", done, dp, dn);
      track = 1'b1;
    end"""

LEVELS_BODY = """    // track as the control drives it: high for the clock cycle before each close
    for (n = 0; n < {count}; n++) begin
      differential = levels[n];
      vinp = vcm + differential / 2.0;
      vinn = vcm - differential / 2.0;
      #({close} + n * {period} - {clock} - $realtime);
      if (n > 0) $fwrite(file, "%b %b %b\\n", done, dp, dn);
      track = 1'b1;
      #{clock};
      track = 1'b0;
      #{settle};
    end
    #({period} - {clock} - {settle});
    $fwrite(file, "%b %b %b\\n", done, dp, dn);"""


def run_model(folder, name, body, parameters, seed, noise=True, declarations=""):
    """Compiles the model with a testbench of the given body and runs it; returns its printed lines."""
    vcm, span = bench_conditions()
    text = TESTBENCH.format(name=name, vdd=f"{parameters['vdd']:.6g}", vcm=f"{vcm:.6g}",
                            vrefp=f"{vcm + span / 2:.6g}", vrefn=f"{vcm - span / 2:.6g}", body=body,
                            declarations=declarations)
    bench = folder / f"{name}.sv"
    bench.write_text(text)
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", name, str(MODEL), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog: {compiled.stderr.strip()}")
    arguments = ["vvp", "-n", str(binary), f"+sar_params={parameters['file']}", f"+sar_seed={seed}"]
    if not noise:
        arguments.append("+sar_noise=0")
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|ERROR|error", result.stdout + result.stderr):
        raise SimulationError(f"vvp {name}: exit {result.returncode}, see {folder / (name + '.log')}")
    return result.stdout


def full_scale(printed):
    match = re.search(r"^full_scale_v = (\S+)", printed, re.MULTILINE)
    if not match:
        raise SimulationError("the model printed no full_scale_v")
    return float(match.group(1))


def sine_figures(conversions):
    """Figures of the sine record; a timed-out conversion makes both nan."""
    codes = [code for code, _ in conversions]
    timeouts = sum(timed_out for _, timed_out in conversions)
    spectrum = spectrum_figures(codes, SINE_CYCLES)
    sndr, sfdr = spectrum["sndr_db"], spectrum["sfdr_db"]
    if timeouts:
        sndr, sfdr = math.nan, math.nan
    return {"conversions": len(codes), "timeouts": timeouts, "sndr_db": sndr, "sfdr_db": sfdr}


def sine_body():
    window = RATE.clock_ns
    return SINE_BODY.format(points=SINE_POINTS, steps=round(window / INPUT_STEP_NS), step=INPUT_STEP_NS,
                            window=window, hold=RATE.period_ns - window, amplitude=f"{SINE_AMPLITUDE:.9g}",
                            frequency=f"{RATE.rate_msps * 1e6 * SINE_CYCLES / SINE_POINTS:.12g}")


def levels_body(differential):
    """Declarations and body of the DC-level testbench, on the schedule of the transistor stimulus."""
    declarations = f"  real levels [0:{len(differential) - 1}];\n"
    levels = "\n".join(f"    levels[{index}] = {value:.9g};" for index, value in enumerate(differential))
    body = levels + "\n" + LEVELS_BODY.format(count=len(differential), close=RATE.first_close_ns,
                                             period=RATE.period_ns, clock=RATE.clock_ns, settle=2.0)
    return declarations, body


# ROWS

def parameters(corner, settled=False):
    values, figures = measure(corner, settled)
    path = corner.folder / "model_params.txt"
    write_parameters(path, values)
    return {"file": path, "vdd": corner.vdd}, figures


def model_row(corner, seed):
    setup, figures = parameters(corner)
    printed = run_model(corner.folder, "model_sine_tb", sine_body(), setup, seed)
    conversions = read_model_codes(corner.folder / "model_codes.txt", SINE_POINTS)
    # the record of codes, one a line, for the datasheet's spectrum
    (corner.folder / "record.txt").write_text("".join(f"{code}\n" for code, _ in conversions))
    result = {"full_scale_v": full_scale(printed)}
    result.update(sine_figures(conversions))
    result.update({name: value for name, value in figures.items() if name != "full_scale_v"})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        figures = model_row(corner, seed)
    except (SimulationError, RecordError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    except CircuitError as error:
        # the blocks misbehaved, so the model has no parameters: a failing figure, not an error
        print(f"model_bench: {error}", file=sys.stderr)
        figures = {"parameters_missing": 1, "sndr_db": math.nan, "sfdr_db": math.nan}
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import re
import shutil
import subprocess
from pathlib import Path

from ugvale.params import ROOT
from ugvale.soft.prbs import prbs7
from ugvale.soft.synth import NETLIST, SoftError
from ugvale.views.verilog import TIMING_DEFINE

HERE = Path(__file__).resolve().parent
MODELS = (ROOT / "verilog" / "ugvale.v",)
PERIOD = 127
SAMPLES = PERIOD + 7  # the recurrence is checked at every position of one period
PISO_BYTE = 0xB2
PISO_FOLLOWING = 0x4D  # shifted in behind the loaded byte
SIPO_BYTE = 0xC5
TIMEOUT = 120  # seconds
SAMPLE = re.compile(r"^sample (\d+) ([01]) ([01]) ([01]{8})$")


def msb_first(byte):
    return [(byte >> bit) & 1 for bit in range(7, -1, -1)]


def stimulus():
    """One row a falling edge: reset_b, load, d, piso_si, sipo_si. Reset is released at the first."""
    rows = []
    for cycle in range(SAMPLES - 1):
        load = int(cycle == 0)
        piso_si = msb_first(PISO_FOLLOWING)[cycle - 1] if 1 <= cycle <= 8 else 0
        sipo_si = msb_first(SIPO_BYTE)[cycle] if cycle < 8 else 0
        rows.append((1, load, PISO_BYTE if load else 0, piso_si, sipo_si))
    return rows


def expected():
    """Each output at every sample, from the stimulus and the PRBS reference, not from the RTL."""
    rows = stimulus()
    prbs = prbs7(SAMPLES)
    serial = [0] + msb_first(PISO_BYTE) + msb_first(PISO_FOLLOWING)
    serial += [0] * (SAMPLES - len(serial))
    entered = [0] * 8 + [row[4] for row in rows]
    parallel = ["".join(str(bit) for bit in entered[sample:sample + 8]) for sample in range(SAMPLES)]
    return prbs, serial, parallel


def parse(text):
    samples = []
    for line in text.splitlines():
        if not line.startswith("sample"):
            continue
        match = SAMPLE.match(line.strip())
        if not match:
            raise SoftError(f"unreadable or unknown sample line '{line.strip()}'")
        if int(match.group(1)) != len(samples):
            raise SoftError(f"sample {match.group(1)} out of order after {len(samples)} samples")
        samples.append((int(match.group(2)), int(match.group(3)), match.group(4)))
    if len(samples) != SAMPLES:
        raise SoftError(f"the simulation gave {len(samples)} samples, not {SAMPLES}")
    return samples


def check_prbs(stream, reference):
    failures = []
    wrong = [index for index, (bit, want) in enumerate(zip(stream, reference)) if bit != want]
    if len(stream) != len(reference):
        failures.append(f"PRBS stream has {len(stream)} bits, the reference {len(reference)}")
    if wrong:
        failures.append(f"PRBS differs from the reference at {len(wrong)} of {len(reference)} bits, first at bit "
                        f"{wrong[0]}: {''.join(map(str, stream[:16]))} against {''.join(map(str, reference[:16]))}")
    broken = [index for index in range(7, len(stream)) if stream[index] ^ stream[index - 6] ^ stream[index - 7]]
    if broken:
        failures.append(f"y[n] ^ y[n-6] ^ y[n-7] is 1 at {len(broken)} of {len(stream) - 7} positions, first n = "
                        f"{broken[0]}")
    if len(stream) - 7 < PERIOD:
        failures.append(f"PRBS recurrence checked over {len(stream) - 7} positions, less than the period {PERIOD}")
    return failures


def check(samples):
    """Every mismatch of the sampled outputs against their expected values, as a list of lines."""
    prbs, serial, parallel = expected()
    failures = check_prbs([sample[0] for sample in samples], prbs)
    serial_wrong = [index for index, sample in enumerate(samples) if sample[1] != serial[index]]
    if serial_wrong:
        index = serial_wrong[0]
        failures.append(f"PISO_SO differs at {len(serial_wrong)} samples, first at sample {index} "
                        f"({samples[index][1]} against {serial[index]})")
    parallel_wrong = [index for index, sample in enumerate(samples) if sample[2] != parallel[index]]
    if parallel_wrong:
        index = parallel_wrong[0]
        failures.append(f"SIPO_Q differs at {len(parallel_wrong)} samples, first at sample {index} "
                        f"({samples[index][2]} against {parallel[index]})")
    return failures


def simulate(netlist, models=MODELS, work=None):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise SoftError(f"no netlist at {netlist}")
    work = Path(work) if work else ROOT / "build" / "soft" / "sim"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "stimulus.mem").write_text("".join(
        f"{reset_b}{load}{d:08b}{piso_si}{sipo_si}\n" for reset_b, load, d, piso_si, sipo_si in stimulus()))
    sources = [str(Path(path).resolve()) for path in models] + [str(netlist), str(HERE / "bench.v")]
    try:
        subprocess.run(["iverilog", "-g2012", "-gspecify", f"-D{TIMING_DEFINE}", f"-Pbench.CYCLES={SAMPLES - 1}", "-s", "bench",
                        "-o", "bench.vvp", *sources], cwd=work, check=True, capture_output=True, text=True,
                       timeout=TIMEOUT)
        run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=work, check=True, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise SoftError(f"{error.filename} is not on PATH") from None
    except subprocess.CalledProcessError as error:
        raise SoftError(f"{Path(error.cmd[0]).name} failed: {(error.stderr or error.stdout).strip()[-600:]}") from None
    except subprocess.TimeoutExpired as error:
        raise SoftError(f"{Path(error.cmd[0]).name} ran past {TIMEOUT} s") from None
    (work / "bench.out").write_text(run.stdout)
    return parse(run.stdout)


def run_checks(netlist=NETLIST, models=MODELS, work=None):
    failures = check(simulate(netlist, models, work))
    if failures:
        raise SoftError(f"{Path(netlist).name}: " + "; ".join(failures))

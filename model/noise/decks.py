import math
import os
import re
import subprocess
import time

import numpy


class SimulationError(RuntimeError):
    pass


BOLTZMANN = 1.380649e-23

# ring node order along the cycle, each a sixth of a period after the one before
RING_NODES = ["s1p", "s2n", "s3p", "s1n", "s2p", "s3n"]
BUFFER_INPUTS = [("s1p", "s1n"), ("s2n", "s2p"), ("s3p", "s3n"), ("s1n", "s1p"), ("s2p", "s2n"), ("s3n", "s3p")]


def read_subcircuits(netlist_path):
    if not os.path.isfile(netlist_path):
        raise SimulationError(f"netlist {netlist_path} is missing")
    with open(netlist_path) as handle:
        lines = handle.read().splitlines()
    ports = {}
    index = 0
    while index < len(lines):
        match = re.match(r"^\s*\.subckt\s+(\S+)(.*)$", lines[index], re.IGNORECASE)
        if match:
            name = match.group(1).lower()
            words = match.group(2).split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            ports[name] = [word.lower() for word in words if "=" not in word]
        index += 1
    return ports


def wire_estimates(top_path, nets):
    if not os.path.isfile(top_path):
        raise SimulationError(f"analog top {top_path} is missing")
    lines = []
    with open(top_path) as handle:
        for line in handle:
            match = re.match(r"^(c\w+)\s+(\S+)\s+vss\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
            if match and match.group(2).lower() in nets:
                lines.append(f"{match.group(1)} {match.group(2)} 0 {match.group(3)}")
    if len(lines) < 6:
        raise SimulationError(f"the analog top gave only {len(lines)} wire estimates for the ring's nets")
    return lines


def code_sources(net_prefix, count, parameter, vdd):
    lines = []
    for bit in range(count):
        low = 1 << bit
        lines.append(f"v{net_prefix}{bit} {net_prefix}{bit} 0 "
                     f"{{{vdd}*(floor({parameter}/{low})-2*floor({parameter}/{2 * low}))}}")
    return lines


def instance(name, cell, ports, mapping):
    if cell not in ports:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    nets = []
    for port in ports[cell]:
        if port in mapping:
            nets.append(mapping[port])
        elif re.fullmatch(r"b\d+", port) and cell == "ring_core":
            nets.append("band" + port[1:])
        elif re.fullmatch(r"f\d+", port) and cell == "fine_dac":
            nets.append("fine" + port[1:])
        else:
            raise SimulationError(f"{cell} has a port '{port}' that the noise decks do not know")
    return f"{name} {' '.join(nets)} {cell}"


def code_widths(ports):
    for cell in ("bias", "fine_dac", "ring_core", "phase_buffer"):
        if cell not in ports:
            raise SimulationError(f"the netlist has no subcircuit {cell}")
    band_bits = sum(1 for port in ports["ring_core"] if re.fullmatch(r"b\d+", port))
    fine_bits = sum(1 for port in ports["fine_dac"] if re.fullmatch(r"f\d+", port))
    if band_bits == 0 or fine_bits == 0:
        raise SimulationError("ring_core has no band inputs or fine_dac no fine inputs")
    return band_bits, fine_bits


def oscillator_lines(ports, vdd, injection_nets=("inj", "inj"), reference_nets=("ref_p", "ref_n"),
                     dac_output="vring"):
    common = {"vdd": "vdd", "vss": "0", "sleep": "sleep", "vbn": "vbn", "vring": "vring"}
    lines = [instance("xbias", "bias", ports, common),
             instance("xdac", "fine_dac", ports, dict(common, vring=dac_output))]
    ring = dict(common, inj1=injection_nets[0], inj2=injection_nets[1], ref_p=reference_nets[0],
                ref_n=reference_nets[1], repa_p="repa_p", repa_n="repa_n", repb_p="repb_p", repb_n="repb_n")
    for node in RING_NODES:
        ring[node] = node
    lines.append(instance("xring", "ring_core", ports, ring))

    # six phases into 20 fF, six taps into their wire
    for index, (positive, negative) in enumerate(BUFFER_INPUTS):
        buffer = dict(common, vdd="vdd", inp=positive, inn=negative)
        lines.append(instance(f"xph{index}", "phase_buffer", ports, dict(buffer, out=f"ph{index}")))
        lines.append(f"cph{index} ph{index} 0 20f")
        lines.append(instance(f"xtap{index}", "phase_buffer", ports, dict(buffer, out=f"tap{index}")))
    return lines


def ring_start(vdd):
    # a state the ring cannot hold, and the off band plates where a long run leaves them
    high = 0.62 * vdd
    lines = [f".ic v(s1p)=0 v(s1n)={high:.3f} v(s2p)={high:.3f} v(s2n)=0 v(s3p)={high / 2:.3f} v(s3n)={high / 2:.3f}"]
    for stage, side, level in ((1, "n", 0.58), (2, "p", 0.58), (3, "p", 0.29), (3, "n", 0.29)):
        values = " ".join(f"v(xring.xst{stage}.xbk{side}.m{bit})={level * vdd:.3f}" for bit in range(5))
        lines.append(f".ic {values}")
    return lines


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def run_ngspice(folder, name, text, limit_seconds=900):
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    begin = time.time()
    usage_before = os.times()
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    env=environment, timeout=limit_seconds)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice {name} ran past {limit_seconds} s; see {log}")
    usage_after = os.times()
    cpu = (usage_after.children_user - usage_before.children_user
           + usage_after.children_system - usage_before.children_system)
    with open(log) as handle:
        text_out = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"ngspice {name} exited with {result.returncode}; see {log}")
    for line in text_out.splitlines():
        if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                     r"interrupted due to error|no such vector|doAnalyses", line):
            raise SimulationError(f"ngspice {name}: {line.strip()}; see {log}")
    return {"log": text_out, "cpu": cpu, "wall": time.time() - begin}


def echoed(log, name):
    values = []
    for line in log.splitlines():
        match = re.match(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise SimulationError(f"'{name}' has the unreadable value '{match.group(1)}'")
    return values


def read_table(path, columns):
    """wrdata output: pairs of (scale, value) columns, one pair a vector"""
    if not os.path.isfile(path):
        raise SimulationError(f"ngspice wrote no {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise SimulationError(f"{path} line {number} is not numeric")
            if len(values) != 2 * columns:
                raise SimulationError(f"{path} line {number} has {len(values)} numbers, not {2 * columns}")
            rows.append(values)
    if len(rows) < 3:
        raise SimulationError(f"{path} holds {len(rows)} rows")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    scale = data[:, 0]
    return scale, data[:, 1::2]


def thermal_current_density(resistance, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) / resistance


# under the slowest band at every corner, 370 MHz at ss
SLOWEST_BAND_MHZ = 300


def tuning_deck(title, header, netlist, top, ports, vdd, target_hz, fine_bits, band_bits):
    full_band = (1 << band_bits) - 1
    full_fine = (1 << fine_bits) - 1
    period = 1 / target_hz
    step = period / 50
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f"vsupply vdd 0 {vdd}", "vsleep sleep 0 0", "vinj inj 0 0", "vref_p ref_p 0 0", f"vref_n ref_n 0 {vdd}"]
    lines += oscillator_lines(ports, vdd)
    lines += wire_estimates(top, set(RING_NODES + ["vring", "vbn"] + [f"tap{i}" for i in range(6)]))
    lines += ring_start(vdd)
    lines.append(f".param band={full_band // 2 + 1} fine={(full_fine + 1) // 2}")
    lines += code_sources("band", band_bits, "band", vdd)
    lines += code_sources("fine", fine_bits, "fine", vdd)
    half = vdd / 2
    target_mhz = target_hz / 1e6

    # Each run times two cycles after the first and stops soon after, judged from the slowest frequency that
    # the bands left to try can have: every step costs about 25 ms of one core. The chosen band's run at mid-scale
    # is one of the two fine points, so a second run is needed only when that band was never tried.
    lines.append(f"""
.control
set num_threads=1
save v(ph0)
let low = 0
let high = {full_band}
let middle = 0
let mhz = 0
let low_mhz = 0
let bound = {SLOWEST_BAND_MHZ}
let stop = 0
while low < high
  let middle = floor((low + high + 1) / 2)
  let stop = 4.5 / bound / 1e6
  alterparam band = $&middle
  reset
  tran {step:.9e} $&stop 0 {step:.9e}
  meas tran first when v(ph0)={half} rise=2
  meas tran last when v(ph0)={half} rise=4
  let mhz = 2 / (last - first) / 1e6
  echo "band_tried = $&middle"
  echo "band_tried_mhz = $&mhz"
  if mhz >= {target_mhz}
    let low = middle
    let low_mhz = mhz
  else
    let high = middle - 1
    let bound = mhz
  end
end
echo "band_chosen = $&low"
alterparam band = $&low
let stop = 4.5 / {0.8 * target_mhz} / 1e6
if low_mhz > 0
  echo "fine_reused_mhz = $&low_mhz"
  set codes = ( {full_fine // 4} )
else
  set codes = ( {full_fine // 4} {(full_fine + 1) // 2} )
end
foreach code $codes
  alterparam fine = $code
  reset
  tran {step:.9e} $&stop 0 {step:.9e}
  meas tran first when v(ph0)={half} rise=2
  meas tran last when v(ph0)={half} rise=4
  let mhz = 2 / (last - first) / 1e6
  echo "fine_tried = $code"
  echo "fine_tried_mhz = $&mhz"
end
.endc
.end
""")
    return "\n".join(lines)


def tune(folder, header, netlist, top, ports, vdd, target_hz):
    band_bits, fine_bits = code_widths(ports)
    run = run_ngspice(folder, "tune", tuning_deck("isovane noise budget: 800 MHz codes", header, netlist, top, ports,
                                                 vdd, target_hz, fine_bits, band_bits))
    return dict(tuned_codes(run["log"], band_bits, fine_bits, target_hz), cpu=run["cpu"])


def tuned_codes(log, band_bits, fine_bits, target_hz):
    """band and fine code for the target from the tuning run's printout"""
    full_fine = (1 << fine_bits) - 1
    chosen = echoed(log, "band_chosen")
    tried = echoed(log, "band_tried")
    tried_mhz = echoed(log, "band_tried_mhz")
    if len(tried) != len(tried_mhz) or len(tried) < band_bits or any(not value > 0 for value in tried_mhz):
        raise SimulationError("the band search printed a missing or unreadable frequency")

    # a failed measure keeps the value of the run before it, so a repeated frequency means one failed
    printed = tried_mhz + echoed(log, "fine_tried_mhz")
    if len(set(printed)) != len(printed):
        raise SimulationError("the code search printed one frequency twice; a measure failed")
    codes = echoed(log, "fine_tried")
    frequencies = echoed(log, "fine_tried_mhz")
    reused = echoed(log, "fine_reused_mhz")
    if reused:
        if len(reused) != 1 or reused[0] not in tried_mhz:
            raise SimulationError("the tuning run reused a mid-scale frequency that the band search did not print")
        codes.append((full_fine + 1) // 2)
        frequencies.append(reused[0])
    if len(chosen) != 1 or len(codes) != 2 or len(frequencies) != 2:
        raise SimulationError("the tuning run printed no band or not two fine points")
    slope = (frequencies[1] - frequencies[0]) / (codes[1] - codes[0])
    if not slope > 0:
        raise SimulationError(f"the fine code does not raise the frequency ({frequencies[0]:.1f} to "
                              f"{frequencies[1]:.1f} MHz)")
    fine = codes[0] + (target_hz / 1e6 - frequencies[0]) / slope
    if fine < 0 or fine > full_fine:
        raise SimulationError(f"800 MHz needs fine code {fine:.1f}, outside 0 to {full_fine}, at band {chosen[0]:.0f}")
    return {"band": int(chosen[0]), "fine": int(round(fine)), "fine_bits": fine_bits, "band_bits": band_bits,
            "slope_mhz": slope}


def oscillator_deck(title, header, netlist, top, ports, vdd, codes, extra, control):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f"vsupply vdd 0 {vdd}", "vsleep sleep 0 0", "vinj inj 0 0", "vref_p ref_p 0 0", f"vref_n ref_n 0 {vdd}"]
    lines += oscillator_lines(ports, vdd)
    lines += wire_estimates(top, set(RING_NODES + ["vring", "vbn"] + [f"tap{i}" for i in range(6)]))
    lines += ring_start(vdd)
    lines.append(f".param band={codes['band']} fine={codes['fine']}")
    lines += code_sources("band", codes["band_bits"], "band", vdd)
    lines += code_sources("fine", codes["fine_bits"], "fine", vdd)
    lines += extra
    lines.append(control)
    return "\n".join(lines) + "\n.end\n"


def kick_schedule(period, kicks, nulls, spacing, settle):
    """kick start times at spread phases of the cycle, in scrambled order; null kicks carry no charge

    Each kick is placed about 0.65 of a cycle later in phase than the one before, and a null kick takes the
    phase that the next live kick will have, so no two kicks lie closer than spacing - 0.4 cycles. At a spacing of
    3 every stretch between kicks keeps a settled edge."""
    total = kicks + nulls
    null_slots = {int((slot + 0.5) * total / nulls) for slot in range(nulls)} if nulls else set()
    stride = min((value for value in range(1, kicks) if math.gcd(value, kicks) == 1),
                 key=lambda value: abs(value / kicks - 0.65))
    schedule = []
    live = 0
    for slot in range(total):
        fraction = ((live * stride) % kicks + 0.5) / kicks
        if slot in null_slots:
            schedule.append(((settle + spacing * slot + fraction) * period, False))
        else:
            schedule.append(((settle + spacing * slot + fraction) * period, True))
            live += 1
    return schedule


def kick_source(name, node, schedule, charge, width):
    """Gaussian current kicks from a behavioural source. A piecewise-linear source would put breakpoints in the
    run, and the first-order steps that follow each breakpoint shift the phase by as much as a small kick does."""
    terms = []
    for start, live in schedule:
        if live:
            centre = start + 2 * width
            terms.append(f"exp(-((time-{centre:.9e})/{width:.4e})^2)")
    peak = charge / (width * math.sqrt(math.pi))
    return [f"b{name} 0 {node} i={{{peak:.6e}*({'+'.join(terms)})}}"]


WAVE_NODES = RING_NODES + ["vring"]


def isf_run(folder, header, netlist, top, ports, vdd, codes, period, kicks=20, nulls=2, spacing=4, charge=4e-15,
            step_current=20e-6, steps_per_cycle=50, settle=7, tail=9):
    """one transient: settle, kicks into s1p at spread phases, then a current step into the ring's supply"""
    schedule = kick_schedule(period, kicks, nulls, spacing, settle)
    step = period / steps_per_cycle
    width = 0.02 * period
    step_time = schedule[-1][0] + 4.5 * period
    stop = step_time + tail * period
    extra = kick_source("kick", "s1p", schedule, charge, width)
    extra.append(f"bstep 0 vring i={{{step_current / 2:.6e}*(1+tanh((time-{step_time:.9e})/{4 * width:.4e}))}}")
    names = " ".join(f"v({node})" for node in WAVE_NODES)
    control = f"""
.control
set num_threads=1
save {names}
tran {step:.9e} {stop:.9e} 0 {step:.9e}
wrdata isf_waves.txt {names}
rusage tranpoints
.endc"""
    run = run_ngspice(folder, "isf", oscillator_deck("isovane noise budget: impulse sensitivity", header, netlist, top,
                                                     ports, vdd, codes, extra, control))
    time_axis, waves = read_table(os.path.join(folder, "isf_waves.txt"), len(WAVE_NODES))
    centres = [(start + 2 * width, live) for start, live in schedule]
    return {"time": time_axis, "waves": waves, "kicks": centres, "charge": charge, "step_time": step_time,
            "step_current": step_current, "cpu": run["cpu"], "settle": settle * period}


CALIBRATION_OHMS = 10e3
FORCED_NODES = RING_NODES + ["vring"]


def noise_deck(header, netlist, top, ports, vdd, codes, points, sweeps):
    """the oscillator with each ring node and the ring's supply held at a point of the cycle; each hold passes
    through a zero-volt probe whose current a unity transresistance reads out, so .noise gives the
    short-circuit noise current into a node. A resistor of known thermal noise is read the same way."""
    lines = ["isovane noise budget: node noise at points of the cycle", f'.include "{header}"', f'.include "{netlist}"']

    # KLU gives wrong .noise results, so the sparse solver is asked for even where it is the default
    lines.append(".option sparse")
    lines += [f"vsupply vdd 0 dc {vdd} ac 1", "vsleep sleep 0 0", "vinj inj 0 0", "vref_p ref_p 0 0", f"vref_n ref_n 0 {vdd}"]
    lines += oscillator_lines(ports, vdd, dac_output="vring_dac")
    lines += wire_estimates(top, set(RING_NODES + ["vring", "vbn"] + [f"tap{i}" for i in range(6)]))
    lines.append(f".param band={codes['band']} fine={codes['fine']}")
    lines += code_sources("band", codes["band_bits"], "band", vdd)
    lines += code_sources("fine", codes["fine_bits"], "fine", vdd)
    for node in RING_NODES:
        lines += [f"vprobe_{node} {node} held_{node} 0", f"vhold_{node} held_{node} 0 dc {points[0][node]:.6f}",
                  f"hread_{node} read_{node} 0 vprobe_{node} 1"]
    lines += ["vprobe_ring vring held_vring 0", "vprobe_dac vring_dac held_vring 0",
              f"vhold_vring held_vring 0 dc {points[0]['vring']:.6f}", "hread_dac read_dac 0 vprobe_dac 1"]
    lines += [f"rcalibration calibration 0 {CALIBRATION_OHMS:g}", "vprobe_calibration calibration held_calibration 0",
              "vhold_calibration held_calibration 0 0.5", "hread_calibration read_calibration 0 vprobe_calibration 1"]

    # The holds are changed by alter, which keeps the circuit as built, so each point costs one operating point
    # and its sweep. Every point's plots are destroyed once written, so its spectrum is always noise1.
    def sweep(name):
        low, high, per_decade = sweeps[name]
        return f"dec {per_decade} {low:g} {high:g}"

    control = [".control", "set num_threads=1", "set sqrnoise"]
    control += [f"noise v(read_calibration) vsupply {sweep('calibration')}",
                "wrdata noise_calibration.txt noise1.onoise_spectrum", "destroy all",
                f"noise v(read_dac) vsupply {sweep('dac')}", "wrdata noise_dac.txt noise1.onoise_spectrum",
                "destroy all"]
    for index, point in enumerate(points):
        if index:
            for node in FORCED_NODES:
                control.append(f"alter vhold_{node} dc = {point[node]:.6f}")
        control += [f"noise v(read_s1p) vsupply {sweep('node')}",
                    f"wrdata noise_s1p_{index}.txt noise1.onoise_spectrum", "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# calibration and the DAC's output from 1 kHz to 100 MHz; a node needs only its white and flicker parts
NOISE_SWEEPS = {"calibration": (1e3, 1e8, 1), "dac": (1e3, 1e8, 5), "node": (1e3, 1e8, 2)}


def noise_run(folder, header, netlist, top, ports, vdd, codes, points, temperature_c, sweeps=NOISE_SWEEPS):
    for name in os.listdir(folder):
        if name.startswith("noise_") and name.endswith(".txt"):
            os.remove(os.path.join(folder, name))
    run = run_ngspice(folder, "noise", noise_deck(header, netlist, top, ports, vdd, codes, points, sweeps))
    if "Using SPARSE" not in run["log"]:
        raise SimulationError("the noise run did not use the sparse solver")
    frequency, calibration = read_table(os.path.join(folder, "noise_calibration.txt"), 1)
    expected = thermal_current_density(CALIBRATION_OHMS, temperature_c)
    ratio = calibration[:, 0] / expected
    if numpy.any(numpy.abs(ratio - 1) > 0.02):
        raise SimulationError(f"the probe read {ratio.min():.3f} to {ratio.max():.3f} of a resistor's thermal noise")
    dac_frequency, dac = read_table(os.path.join(folder, "noise_dac.txt"), 1)
    nodes = []
    node_frequency = None
    for index in range(len(points)):
        this_frequency, density = read_table(os.path.join(folder, f"noise_s1p_{index}.txt"), 1)
        if node_frequency is None:
            node_frequency = this_frequency
        if len(this_frequency) != len(node_frequency) or numpy.any(density[:, 0] <= 0):
            raise SimulationError(f"the noise of point {index} is not a positive spectrum; a device may give "
                                  f"negative thermal noise")
        nodes.append(density[:, 0])
    return {"frequency": node_frequency, "node": numpy.array(nodes), "dac_frequency": dac_frequency, "dac": dac[:, 0],
            "calibration_ratio": ratio, "cpu": run["cpu"]}


# The injection path of each pulse, from the reference buffer to the switch, as the nets that carry its edges.
# Internal nets of a block are named through its instance (xref.mid). An edge of the path is the last crossing of
# a net before the pulse's leading or trailing edge; the switch is read on the two ring nodes it joins.
SHARED_PATH = ["xref.in_b", "xref.mid", "xref.p_b", "xref.n_b", "ref_p", "ref_n"]
PULSE_PATHS = {
    "inj1": {"front": ["repa_p", "repa_n", "xrxa.amp", "xrxa.a1", "trig_a"], "lead": ["xpulse1.pulse_b", "inj1"],
             "trail": ["xpulse1.d1", "xpulse1.d2", "xpulse1.late_b", "xpulse1.pulse_b", "inj1"],
             "switch": ["s1p", "s1n"]},
    "inj2": {"front": ["repb_p", "repb_n", "xrxb.amp", "xrxb.a1", "trig_b"], "lead": ["xpulse2.pulse_b", "inj2"],
             "trail": ["xpulse2.d1", "xpulse2.d2", "xpulse2.late_b", "xpulse2.pulse_b", "inj2"],
             "switch": ["s2p", "s2n"]},
}


def path_nets():
    nets = list(SHARED_PATH)
    for path in PULSE_PATHS.values():
        for group in ("front", "lead", "trail"):
            nets += [net for net in path[group] if net not in nets]
    return nets


def locked_lines(header, netlist, top, ports, vdd, codes, reference_hz, reference_source, title, supply_ac=False):
    """the ring with its bias and fine DAC, the reference buffer, both replica receivers and the three pulse
    generators, fed from reference_source through 50 ohm"""
    for cell in ("ref_buffer", "pulse_gen"):
        if cell not in ports:
            raise SimulationError(f"the netlist has no subcircuit {cell}")
    common = {"vdd": "vdd", "vss": "0", "sleep": "sleep"}
    lines = [title, f'.include "{header}"', f'.include "{netlist}"',
             f"vsupply vdd 0 dc {vdd}" + (" ac 1" if supply_ac else ""), "vsleep sleep 0 0",
             f"vref ref_source 0 {reference_source}", "rref ref_source ref_in 50"]
    lines += oscillator_lines(ports, vdd, injection_nets=("inj1", "inj2"))
    lines.append(instance("xref", "ref_buffer", ports, dict(common, ref_in="ref_in", ref_clk="ref_clk", ref_p="ref_p",
                                                             ref_n="ref_n")))
    lines.append(instance("xrxa", "phase_buffer", ports, dict(common, inp="repa_p", inn="repa_n", out="trig_a")))
    lines.append(instance("xrxb", "phase_buffer", ports, dict(common, inp="repb_p", inn="repb_n", out="trig_b")))
    lines.append(instance("xpulse1", "pulse_gen", ports, dict(common, **{"in": "trig_a", "en": "vdd", "out": "inj1"})))
    lines.append(instance("xpulse2", "pulse_gen", ports, dict(common, **{"in": "trig_b", "en": "vdd", "out": "inj2"})))
    lines.append(instance("xpulse3", "pulse_gen", ports, dict(common, **{"in": "trig_a", "en": "vdd",
                                                                          "out": "pulse_det"})))
    lines.append("cref_clk ref_clk 0 20f")
    lines += wire_estimates(top, set(RING_NODES + ["vring", "vbn", "ref_p", "ref_n", "trig_a", "trig_b", "inj1", "inj2",
                                                   "pulse_det"] + [f"tap{i}" for i in range(6)]))
    lines.append(f".param band={codes['band']} fine={codes['fine']}")
    lines += code_sources("band", codes["band_bits"], "band", vdd)
    lines += code_sources("fine", codes["fine_bits"], "fine", vdd)
    return lines


LOCKED_NETS = ["s1p", "inj1"] + [net for net in RING_NODES + ["vring", "ref_in"] + path_nets()
                                 if net not in ("s1p", "inj1")]


def locked_run(folder, header, netlist, top, ports, vdd, codes, reference_hz, charge, kick_times,
               stop, steps_per_cycle=40, ratio=8):
    """the ring locked to the reference by both pulses and kicked once it has locked"""
    period = 1 / reference_hz
    edge = 150e-12
    source = f"pulse(0 {vdd} 2n {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})"
    lines = locked_lines(header, netlist, top, ports, vdd, codes, reference_hz, source,
                         "isovane noise budget: locked ring, kicked")
    lines += ring_start(vdd)
    width = 0.02 / (ratio * reference_hz)
    lines += kick_source("kick", "s1p", [(time - 2 * width, True) for time in kick_times], charge, width)
    step = 1 / (ratio * reference_hz * steps_per_cycle)
    names = " ".join(f"v({net})" for net in LOCKED_NETS)
    lines.append(f"""
.control
set num_threads=1
save {names}
tran {step:.9e} {stop:.9e} 0 {step:.9e}
wrdata locked_waves.txt {names}
rusage tranpoints
.endc
.end
""")
    run = run_ngspice(folder, "locked", "\n".join(lines))
    time_axis, waves = read_table(os.path.join(folder, "locked_waves.txt"), len(LOCKED_NETS))
    result = {net: waves[:, index] for index, net in enumerate(LOCKED_NETS)}
    result.update({"time": time_axis, "cpu": run["cpu"], "first_edge": 2e-9})
    return result


def injection_noise_deck(header, netlist, top, ports, vdd, codes, reference_hz, points, sweep):
    """the locked circuit with every net of the injection path, the ring and its supply held at an edge of the
    path; each point prints its net's held current and writes its net's short-circuit noise current"""
    lines = locked_lines(header, netlist, top, ports, vdd, codes, reference_hz, "dc 0",
                         "isovane noise budget: injection path noise at its edges", supply_ac=True)
    lines.insert(3, ".option sparse keepopinfo")
    held = ["ref_in"] + path_nets() + [net for net in RING_NODES + ["vring"]]
    for number, net in enumerate(held):
        level = points[0]["bias"][net]
        lines += [f"vprobe{number} {net} held{number} 0", f"vhold{number} held{number} 0 dc {level:.6f}",
                  f"hread{number} read{number} 0 vprobe{number} 1"]
    low, high, per_decade = sweep

    # ngspice slows down as plots pile up (0.26 s an edge at the first, 0.84 s at the 34th), so every edge's
    # plots are destroyed once read. The held current then comes from the noise analysis's own operating point,
    # always op1, which saves a second operating point an edge (each takes gmin stepping at ff).
    control = [".control", "set num_threads=1", "set sqrnoise"]
    for index, point in enumerate(points):
        for number, net in enumerate(held):
            if index:
                control.append(f"alter vhold{number} dc = {point['bias'][net]:.6f}")
        number = held.index(point["net"])
        control += [f"noise v(read{number}) vsupply dec {per_decade} {low:g} {high:g}",
                    f"wrdata edge_noise_{index}.txt noise1.onoise_spectrum", "setplot op1",
                    f"let held = i(vprobe{number})", f'echo "edge_current_{index} = $&held"', "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def injection_noise_run(folder, header, netlist, top, ports, vdd, codes, reference_hz, points,
                        sweep=(1e3, 1e8, 1)):
    for name in os.listdir(folder):
        if name.startswith("edge_noise_") and name.endswith(".txt"):
            os.remove(os.path.join(folder, name))
    run = run_ngspice(folder, "edges", injection_noise_deck(header, netlist, top, ports, vdd, codes, reference_hz,
                                                            points, sweep))
    if "Using SPARSE" not in run["log"]:
        raise SimulationError("the injection path's noise run did not use the sparse solver")
    results = []
    for index in range(len(points)):
        current = echoed(run["log"], f"edge_current_{index}")
        if len(current) != 1:
            raise SimulationError(f"the injection path's noise run printed no held current for edge {index}")
        frequency, density = read_table(os.path.join(folder, f"edge_noise_{index}.txt"), 1)
        if numpy.any(density[:, 0] <= 0):
            raise SimulationError(f"the noise at edge {index} is not a positive spectrum")
        results.append({"current": current[0], "frequency": frequency, "density": density[:, 0]})
    return {"edges": results, "cpu": run["cpu"]}

#!/usr/bin/env python3
"""Loss split of the converter at 3/5, VOUT 1.0 V and 500 uA, from block simulations at the corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ARRAY = ROOT / "cells" / "wr_power_array.spice"
DECODING = ROOT / "build" / "rtl" / "wr_decoder_table.txt"

OUTPUTS = ("en_s2 en_s1 en_nm en_sx en_nx x2_vdd x2_vss x2_nm x1_vdd x1_vss x1_nm "
           "xl_vdd xl_vss xl_nm xm_vdd xm_vss byp mode wneg_nx wpos_nx hn_vout hp_vout "
           "hn_out1 hp_out1 hn_nm hp_nm hn_x2 hp_x2 hn_x1 hp_x1 hn_xl hp_xl "
           "ratio_err tap0 tap1").split()

RATIO = (3, 5)
VOUT = 1.0
LOAD = 500e-6

# switching frequency at 500 uA, 3/5 and VDD 1.8 V, read from the efficiency bench at each corner
FREQUENCY_MHZ = {"tt_1v80_27c": 4.29, "ss_1v62_m40c": 4.32, "ff_1v98_125c": 4.89}

# instances of each role in the array, by name
ROLES = {
    "s2": r"X(GS2|US2)[ab]\d?",
    "s1": r"X(GS1|US1)[ab]\d?",
    "nm": r"X(GNM|UNM)[ab]\d?",
    "sx": r"X(GSX|USX|LNSX|LPSX)[ab]\w*",
    "nx": r"X(GNX|UNX|LNNX|LPNX)[ab]\w*",
}
# ports that supply a cell rather than carry its signal
SUPPLY_PORTS = ("VDD", "VNEG", "VPOS")

# periods skipped before a window, and periods in it
WARM_PERIODS = 3
WINDOW_PERIODS = 4


class LossError(Exception):
    pass


def read_decoding(path, p, q):
    """Logic levels that the decoder settles to for the code p/q, by output name."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise LossError(f"cannot read {path}: {error}") from None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or len(fields[2]) != len(OUTPUTS) or set(fields[2]) - set("01"):
            raise LossError(f"{path}: garbled row '{line}'")
        if (fields[0], fields[1]) == (str(p), str(q)):
            return dict(zip(OUTPUTS, (int(bit) for bit in fields[2])))
    raise LossError(f"{path} has no row for {p}/{q}")


def rail_levels(vdd, vout=VOUT):
    """Rail voltages at 3/5 with the output regulated: X2 on VDD, X1 on NM, XL on VSS."""
    nm = vdd - vout
    return {"VDD": vdd, "VSS": 0.0, "VOUT": vout, "NM": nm, "OUT1": nm / 2,
            "X2": vdd, "X1": nm, "XL": 0.0, "NX": 0.0, "XM": 0.0}


def read_measures(text, names, optional=()):
    """Values of the named measures in an ngspice log; a missing, failed or non-finite one is an error
    unless it is optional, and then it is left out."""
    values = {}
    for line in text.split("\n"):
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise LossError(f"measure {match[1]} reads '{match[2]}'") from None
    failed = [name for name in names if re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{name}\b.*failed", text)]
    missing = [name for name in names if name not in values]
    values = {name: value for name, value in values.items() if name not in optional or name not in failed}
    failed = [name for name in failed if name not in optional]
    missing = [name for name in missing if name not in optional]
    if failed or missing:
        raise LossError(f"measures failed or missing: {' '.join(failed + missing)}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise LossError(f"measures not finite: {' '.join(bad)}")
    return values


def subckt_ports(netlist_text):
    """Port names of every subcircuit in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
        ports[match[1].lower()] = [word.upper() for word in match[2].split() if "=" not in word]
    return ports


def role_lines(array_text, role, ports):
    """The role's instance lines from the array, each supply port tied to the role's own rail."""
    pattern = re.compile(ROLES[role] + r"$", re.I)
    body = re.sub(r"\n\+", " ", array_text)
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if not words or not pattern.match(words[0]):
            continue
        cell = words[-1].lower()
        if cell not in ports:
            raise LossError(f"{words[0]} is a {cell}, which the netlist does not define")
        nets = words[1:-1]
        if len(nets) != len(ports[cell]):
            raise LossError(f"{words[0]} has {len(nets)} nets for the {len(ports[cell])} ports of {cell}")
        nets = [f"{net}_{role.upper()}" if port in SUPPLY_PORTS else net for port, net in zip(ports[cell], nets)]
        lines.append(" ".join([words[0], *nets, words[-1]]))
    if not lines:
        raise LossError(f"no instance of role {role} in the array")
    return lines


def energy_per_period(clocked_power, static_power, frequency):
    """Energy that clocking adds in one period, from mean powers with and without the clock."""
    if frequency <= 0:
        raise LossError(f"frequency of {frequency} Hz")
    energy = (clocked_power - static_power) / frequency
    # an idle role reads a few aJ either side of zero
    if energy < -1e-15:
        raise LossError(f"clocking lowers the power from {static_power:.3e} to {clocked_power:.3e} W")
    return energy


def plate_energy(capacitance, swing):
    """Energy lost per period by a parasitic capacitance charged and discharged through a swing."""
    return capacitance * swing ** 2


def interpolate(points, x):
    """Linear interpolation in (x, y) points sorted by x; outside their range is an error."""
    points = sorted(points)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1 and x1 > x0:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise LossError(f"{x:g} lies outside {points[0][0]:g} to {points[-1][0]:g}")


def spice_value(word):
    """A SPICE number with its scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise LossError(f"'{word}' is not a number")
    return float(match[1]) * scales.get(match[2], 1.0)


def plate_capacitance(netlist_text, cell, plate, supplies):
    """Extracted capacitance from one plate net of a drawn unit to its supply nets."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text)
    if not match:
        raise LossError(f"no subcircuit {cell} in the netlist")
    supplies = {name.lower() for name in supplies}
    total = 0.0
    for line in match[1].split("\n"):
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        nets = {words[1].lower(), words[2].lower()}
        if plate.lower() in nets and nets - {plate.lower()} <= supplies:
            total += spice_value(words[3])
    if total <= 0.0:
        raise LossError(f"{cell} has no extracted capacitance from {plate} to {' '.join(sorted(supplies))}")
    return total


class Runner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except (KeyError, ValueError) as error:
            raise LossError(f"signoff environment incomplete: {error}") from None
        if self.corner not in FREQUENCY_MHZ:
            raise LossError(f"no operating frequency for corner {self.corner}")
        self.frequency = FREQUENCY_MHZ[self.corner] * 1e6
        self.netlist_text = self.netlist.read_text()
        self.ports = subckt_ports(self.netlist_text)
        self.levels = read_decoding(DECODING, *RATIO)
        self.rails = rail_levels(self.vdd)

    def simulate(self, name, body, measures, optional=()):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {name} at {self.corner}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n"
                        f".param vdd={self.vdd}\n{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        errors = [line for line in log.split("\n") if re.match(r"\s*(error|fatal)", line, re.I)
                  and not any(re.search(rf"measure\s+{name}\b", line, re.I) for name in optional)]
        if done.returncode or errors:
            raise LossError(f"{name}: ngspice failed ({done.returncode}): {' | '.join(errors[:2])}")
        return read_measures(log, measures, optional)

    def control_sources(self, nets):
        lines = []
        for net in nets:
            level = self.vdd if self.levels[net.lower()] else 0.0
            lines += [f"VC_{net} {net}_DRIVE 0 {level}", f"RC_{net} {net}_DRIVE {net} 1k"]
        return lines

    def rail_sources(self, rails):
        lines = []
        for rail in rails:
            lines += [f"VR_{rail} {rail}_SOURCE 0 {self.rails[rail]}", f"RR_{rail} {rail}_SOURCE {rail} 0.2",
                      f"CR_{rail} {rail} 0 1n"]
        return lines

    def window(self):
        """Control lines that set t_start and t_stop on rising edges of PH1, whole periods apart."""
        half = self.vdd / 2
        return [f"meas tran t_start when v(PH1)={half} rise={WARM_PERIODS}",
                f"meas tran t_stop when v(PH1)={half} rise={WARM_PERIODS + WINDOW_PERIODS}"]

    def gate_drive(self):
        """Energy per period of each role's phase gates, level shifters and drivers, and of the clock."""
        array_text = ARRAY.read_text()
        instances = []
        supplies = []
        for role in ROLES:
            instances += role_lines(array_text, role, self.ports)
            supplies.append(f"VDD_{role.upper()}")
            if role in ("sx", "nx"):
                supplies += [f"VNEG_{role.upper()}", f"VPOS_{role.upper()}"]
        mode = [line for line in re.sub(r"\n\+", " ", array_text).split("\n") if re.match(r"XMB[np]\s", line)]
        period = 1 / self.frequency
        lines = self.rail_sources(["VDD", "VOUT", "OUT1", "NM", "X2", "X1", "XL", "NX", "XM"])
        lines += ["VSS VSS 0 0"]
        for supply in supplies:
            level = 0.0 if supply.startswith("VNEG") else self.vdd
            lines.append(f"V{supply} {supply} 0 {level}")
        lines.append(f"VVDD_CLOCK VDD_CLOCK 0 {self.vdd}")
        controls = [name.upper() for name in OUTPUTS if name.startswith(("en_", "hn_", "hp_")) or name == "mode"]
        lines += self.control_sources(controls)
        lines += mode
        # clock path as in the core, the logic's clock pins and wire on the mux output
        edge = 0.5e-9
        lines += [f"VCLOCK CLOCK_SOURCE 0 pulse(0 {self.vdd} {period} {edge} {edge} {period / 2 - edge} {period})",
                  "RCLOCK CLOCK_SOURCE CLK_VCO 1k",
                  "XMUX CLK_VCO VSS VSS CLK VDD_CLOCK VSS wr_clk_mux",
                  "XCLOCK_PINS CLK VSS sky130_fd_pr__cap_mim_m3_1 w=5.24 l=5.24",
                  "CWCLK CLK VSS 50f",
                  "XNOV CLK PH1 PH2 VDD_CLOCK VSS wr_nov",
                  "CWPH1 PH1 VSS 200f", "CWPH2 PH2 VSS 200f"]
        lines += instances
        measured = ["t_start", "t_stop"]
        control = [".control", "set num_threads=1", f"tran 1n {(WARM_PERIODS + WINDOW_PERIODS + 1.5) * period}"]
        control += self.window()
        for supply in supplies + ["VDD_CLOCK"]:
            name = supply.lower()
            control += [f"let p_{name} = -v({supply})*i(v{supply})",
                        f"meas tran clocked_{name} avg p_{name} from=t_start to=t_stop",
                        f"meas tran static_{name} avg p_{name} from={0.2 * period} to={0.9 * period}"]
            measured += [f"clocked_{name}", f"static_{name}"]
        # one unit of each role stands for its plates
        units = {"s2": "XUS2a0", "s1": "XUS1a0", "nm": "XUNMa0", "sx": "XUSXa0", "nx": "XUNXa0"}
        for role, unit in units.items():
            for plate in ("top", "bot"):
                name = f"swing_{role}_{plate}"
                control.append(f"meas tran {name} pp v({unit.lower()}.{plate}) from=t_start to=t_stop")
                measured.append(name)
        control += ["rusage totcputime", ".endc"]
        values = self.simulate("gate_drive", "\n".join(lines + control), measured)
        periods = (values["t_stop"] - values["t_start"]) * self.frequency
        if abs(periods - WINDOW_PERIODS) > 0.05 * WINDOW_PERIODS:
            raise LossError(f"gate drive window holds {periods:.2f} periods, not {WINDOW_PERIODS}")
        energies = {}
        for role in ROLES:
            names = [f"vdd_{role}"] + ([f"vneg_{role}", f"vpos_{role}"] if role in ("sx", "nx") else [])
            energies[role] = sum(energy_per_period(values[f"clocked_{name}"], values[f"static_{name}"], self.frequency)
                                 for name in names)
        energies["clock"] = energy_per_period(values["clocked_vdd_clock"], values["static_vdd_clock"], self.frequency)
        swings = {role: (values[f"swing_{role}_top"], values[f"swing_{role}_bot"]) for role in ROLES}
        return energies, swings, values["static_vdd_clock"]

    def plates(self, swings):
        """Energy per period of the extracted plate parasitics of the enabled roles at their simulated swings."""
        supplies = {"wr_power_unit": ["VSS", "VDD"], "wr_power_unit_hv": ["VSS", "VDD", "VNEG", "VPOS"],
                    "wr_power_unit_sx": ["VSS", "VDD", "VNEG", "VPOS"]}
        capacitance = {cell: {plate: plate_capacitance(self.netlist_text, cell, plate, rails) for plate in ("top", "bot")}
                       for cell, rails in supplies.items()}
        counts = {"s2": 4, "s1": 2, "nm": 2, "sx": 2, "nx": 2}
        total = 0.0
        for role, count in counts.items():
            if not self.levels[f"en_{role}"]:
                continue
            unit = capacitance[{"sx": "wr_power_unit_sx", "nx": "wr_power_unit_hv"}.get(role, "wr_power_unit")]
            top, bottom = swings[role]
            total += count * (plate_energy(unit["top"], top) + plate_energy(unit["bot"], bottom))
        return total

    def leakage(self):
        """Mean power that the array dissipates with the clock stopped, in either phase."""
        rails = ["VDD", "VOUT", "OUT1", "NM"]
        controls = [name.upper() for name in OUTPUTS[:32]]
        lines = self.rail_sources(rails) + ["VSS VSS 0 0"] + self.control_sources(controls)
        lines += [f"VPH1 PH1_DRIVE 0 {self.vdd}", "RPH1 PH1_DRIVE PH1 1k", "VPH2 PH2_DRIVE 0 0", "RPH2 PH2_DRIVE PH2 1k",
                  f".include \"{ARRAY}\"",
                  "XARRAY VOUT OUT1 NM NX VNEG VPOS PH1 PH2 " + " ".join(controls) + " VDD VSS wr_power_array"]
        power = " + ".join(f"v({rail}_SOURCE)*(-i(VR_{rail}))" for rail in rails)
        control = [".control", "set num_threads=1",
                   "op", f"let leak_ph1 = {power}", "print leak_ph1",
                   "alter VPH1 dc=0", f"alter VPH2 dc={self.vdd}",
                   "op", f"let leak_ph2 = {power}", "print leak_ph2", ".endc"]
        values = self.simulate("leakage", "\n".join(lines + control), ["leak_ph1", "leak_ph2"])
        return (values["leak_ph1"] + values["leak_ph2"]) / 2

    def controller(self):
        """Mean power of the bias, error amplifier and comparators with VOUT at its set point."""
        lines = self.rail_sources(["VOUT"]) + ["VSS VSS 0 0"]
        blocks = ["BIAS", "EA", "CMP", "OVR"]
        for block in blocks:
            lines.append(f"V{block} VDD_{block} 0 {self.vdd}")
        lines += ["VREF REF_SOURCE 0 0.5", "RREF REF_SOURCE VREF 10k",
                  "XBIAS IB_EA IB_CMP IB_BUF IB_VCO IB_OVR VDD_BIAS VSS wr_bias",
                  f".include \"{ROOT / 'cells' / 'wr_error_amp.spice'}\"",
                  "XEA VOUT VREF VTAP VTAPH ASSIST VCTRL IB_EA VDD_EA VSS wr_error_amp",
                  "XCMP VTAP VREF ASSIST BOOST IB_CMP VDD_CMP VSS wr_droop_cmp",
                  "XOVR VTAPH VREF ASSIST VCTRL IB_OVR VDD_OVR VSS wr_over_cmp",
                  "CWVCTRL VCTRL VSS 20f"]
        control = [".control", "set num_threads=1", "tran 10n 2u"]
        measured = []
        for block in blocks:
            name = block.lower()
            control += [f"let power_{name} = -v(VDD_{block})*i(V{block})",
                        f"meas tran p_{name} avg power_{name} from=1u to=2u"]
            measured.append(f"p_{name}")
        control += ["let power_divider = -v(VOUT_SOURCE)*i(VR_VOUT)",
                    "meas tran p_divider avg power_divider from=1u to=2u", ".endc"]
        measured.append("p_divider")
        values = self.simulate("controller", "\n".join(lines + control), measured)
        return sum(values[name] for name in measured)

    def oscillator(self):
        """Mean power of the VCO and its bias branch at the operating frequency, from a sweep of VCTRL."""
        controls = [0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 1.0, 1.1]
        lines = ["VSS VSS 0 0", f"VBIAS VDD_BIAS 0 {self.vdd}", f"VVCO VDD_VCO 0 {self.vdd}",
                 "VCONTROL CONTROL_SOURCE 0 0.8", "RCONTROL CONTROL_SOURCE VCTRL 10k", "CWVCTRL VCTRL VSS 20f",
                 "XBIAS IB_EA IB_CMP IB_BUF IB_VCO IB_OVR VDD_BIAS VSS wr_bias",
                 "XVCO VCTRL VSS IB_VCO CLK_VCO VDD_VCO VSS wr_vco",
                 "XMUX CLK_VCO VSS VSS CLK VDD_VCO VSS wr_clk_mux"]
        half = self.vdd / 2
        control = [".control", "set num_threads=1"]
        measured = []
        # a control level whose clock is too slow for the run leaves its measures failed and is dropped
        for index, level in enumerate(controls):
            control += [f"alter VCONTROL dc={level}", "tran 2n 4u",
                        f"meas tran first_{index} when v(CLK_VCO)={half} rise=3",
                        f"meas tran last_{index} when v(CLK_VCO)={half} rise=6",
                        "let power_vco = -v(VDD_VCO)*i(VVCO)",
                        f"meas tran p_vco_{index} avg power_vco from=first_{index} to=last_{index}"]
            measured += [f"first_{index}", f"last_{index}", f"p_vco_{index}"]
        control.append(".endc")
        values = self.simulate("oscillator", "\n".join(lines + control), measured, optional=measured)
        points = [(3 / (values[f"last_{index}"] - values[f"first_{index}"]), values[f"p_vco_{index}"])
                  for index in range(len(controls))
                  if all(f"{name}_{index}" in values for name in ("first", "last", "p_vco"))]
        if len(points) < 2:
            raise LossError("the oscillator ran at fewer than two control levels")
        return interpolate(points, self.frequency)

    def logic(self):
        """Mean power of the ratio logic as kit cell transistors at the operating frequency.

        The clocked energy per period is taken at 25 MHz, which needs far fewer steps than the
        operating frequency, and the static power with the clock stopped afterwards."""
        fast = 25e6
        period = 1 / fast
        edge = 0.5e-9
        # registers settle within twelve clocks of the reset
        start, stop = 14, 14 + WINDOW_PERIODS
        points = ["0 0"]
        for index in range(1, stop + 2):
            rise = index * period
            points += [f"{rise:.4e} 0", f"{rise + edge:.4e} {self.vdd}",
                       f"{rise + period / 2:.4e} {self.vdd}", f"{rise + period / 2 + edge:.4e} 0"]
        quiet = (stop + 3) * period
        pins = {"RATIO5": RATIO[0] >> 2 & 1, "RATIO4": RATIO[0] >> 1 & 1, "RATIO3": RATIO[0] & 1,
                "RATIO2": RATIO[1] >> 2 & 1, "RATIO1": RATIO[1] >> 1 & 1, "RATIO0": RATIO[1] & 1}
        lines = ["VSS VSS 0 0", f"VLOGIC VDD_LOGIC 0 {self.vdd}",
                 f"VCLOCK CLOCK_SOURCE 0 pwl({' '.join(points)})",
                 "RCLOCK CLOCK_SOURCE CLK 1k",
                 f"VPOR POR_SOURCE 0 pwl(0 0 {period / 2} 0 {period / 2 + edge} {self.vdd})",
                 "RPOR POR_SOURCE POR_N 1k", "RRESET RST_N VSS 10k", "RTEST TEST_EN VSS 10k"]
        for pin, bit in pins.items():
            lines += [f"V{pin} {pin}_SOURCE 0 {bit * self.vdd}", f"R{pin} {pin}_SOURCE {pin} 10k"]
        outputs = " ".join(name.upper() for name in OUTPUTS)
        lines.append("XLOGIC CLK RST_N POR_N TEST_EN RATIO0 RATIO1 RATIO2 RATIO3 RATIO4 RATIO5 "
                     f"{outputs} VDD_LOGIC VSS wr_decoder")
        control = [".control", "set num_threads=1", f"tran 0.1n {quiet + 4 * period} 0 0.5n",
                   f"meas tran t_start when v(CLK)={self.vdd / 2} rise={start}",
                   f"meas tran t_stop when v(CLK)={self.vdd / 2} rise={stop}",
                   "let power_logic = -v(VDD_LOGIC)*i(VLOGIC)",
                   "meas tran p_clocked avg power_logic from=t_start to=t_stop",
                   f"meas tran p_static avg power_logic from={quiet} to={quiet + 4 * period}",
                   f"meas tran level_en_s2 find v(EN_S2) at={quiet}", ".endc"]
        values = self.simulate("logic", "\n".join(lines + control),
                               ["t_start", "t_stop", "p_clocked", "p_static", "level_en_s2"])
        if (values["level_en_s2"] > self.vdd / 2) != bool(self.levels["en_s2"]):
            raise LossError("the logic had not loaded the code by the end of its window")
        clocked = energy_per_period(values["p_clocked"], values["p_static"], fast)
        return values["p_static"] + clocked * self.frequency


def main():
    try:
        runner = Runner()
        energies, swings, clock_static = runner.gate_drive()
        frequency = runner.frequency
        split = {f"gate_{role}": energy * frequency for role, energy in energies.items() if role != "clock"}
        split["clock"] = energies["clock"] * frequency
        split["plates"] = runner.plates(swings) * frequency
        split["leakage"] = runner.leakage() + clock_static
        split["controller"] = runner.controller() + runner.oscillator()
        split["logic"] = runner.logic()
    except (LossError, OSError) as error:
        print(f"losses: {error}", file=sys.stderr)
        return 1
    conversion = runner.vdd * RATIO[0] / RATIO[1] * LOAD
    print(f"freq_mhz = {frequency / 1e6:.3f}")
    for role, energy in energies.items():
        print(f"gate_{role}_pj = {energy * 1e12:.3f}")
    for item, power in split.items():
        print(f"{item}_uw = {power * 1e6:.4g}")
    gate = sum(power for item, power in split.items() if item.startswith("gate_"))
    print(f"gate_total_uw = {gate * 1e6:.2f}")
    print(f"drive_uw = {(gate + split['clock']) * 1e6:.2f}")
    print(f"conversion_uw = {conversion * 1e6:.2f}")
    total = conversion + sum(split.values())
    print(f"split_eff_pct = {100 * VOUT * LOAD / total:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

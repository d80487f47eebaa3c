"""The benches of adaptive_ota run on the behavioural stand-in in tests/cases/standin."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "adaptive_ota"
STANDIN = ROOT / "tests" / "cases" / "standin" / "adaptive_ota.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# A plain stand-in: 60 dB of gain, a 5 MHz second pole, no offset, 1.5 uA of supply current,
# and a common-mode loop of gain 100 with a 300 kHz pole. A window [from, to) with from = to
# switches a timed term off.
DEFAULTS = {
    "si_gm": 10e-6, "si_ro": 50e6, "si_fp2": 5e6,
    "si_ilim_rise": 3e-6, "si_ilim_fall": 3e-6,
    "si_vos": 0.0, "si_drift": 0.0, "si_drift_from": 0.0, "si_drift_to": 0.0,
    "si_cin": 0.1e-12, "si_csense": 0.05e-12,
    "si_fcm": 300e3, "si_gcm_up": 2e-6, "si_gcm_down": 2e-6,
    "si_err_edge": 0.0, "si_err_held": 0.0, "si_err_step": 0.0, "si_cm_from": 0.0, "si_cm_to": 0.0,
    "si_iq": 1.5e-6, "si_idd_step": 0.0, "si_idd_from": 0.0, "si_idd_to": 0.0, "si_iadapt": 0.0,
}
VDD = 1.2
# the benches' own vcm, which follows the sized design
VCM = float(re.search(r"^\.param vcm = ([0-9.]+)$", (BENCHES / "dc.spice").read_text(), re.M).group(1))
CLOAD = 1e-12


class Run:
    """One bench run: the ngspice log and the figures printed as 'name = number'."""

    def __init__(self, log):
        self.log = log

    def figure(self, name):
        """The one value printed under this name, or None when the run printed none."""
        found = re.findall(rf"^{re.escape(name)} = (\S*)\s*$", self.log, re.M)
        if len(found) > 1:
            raise AssertionError(f"{name} printed {len(found)} times")
        if not found or not found[0]:
            return None
        return float(found[0])

    def errors(self):
        return [line for line in self.log.splitlines() if re.match(r"\s*error\b", line, re.I)]


def run(bench, folder, **params):
    """A bench deck run as signoff runs it (title, vdd, temperature, the cell, the body), with the
    stand-in as the cell and its parameters set from DEFAULTS and params."""
    unknown = set(params) - set(DEFAULTS)
    if unknown:
        raise KeyError(f"no stand-in parameter {', '.join(sorted(unknown))}")
    values = dict(DEFAULTS, **params)
    title, _, body = (BENCHES / f"{bench}.spice").read_text().partition("\n")
    lines = [title, f".param vdd = {VDD}", ".temp 27"]
    lines += [f".param {name} = {value!r}" for name, value in values.items()]
    lines += [f".include {STANDIN}", body]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise AssertionError(f"ngspice exit {result.returncode} on {bench} (log {folder / 'run.log'})")
    return Run(log)

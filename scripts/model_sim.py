"""Builds the real-number model with one corner's parameters and runs its testbench in Icarus."""

import os
import subprocess

import numpy as np

import model_measure  # puts benches/ on the path for measure
import measure
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [
    "model/schkomp_model_tb.sv",
    "model/schkomp_model.sv",
    "rtl/wake_seq.sv",
    "build/rtl/sg13g2_lgcp_1.v",
    "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v",
]
PARAMETERS = ["omega1", "omega2", "gain1", "gain2", "pole1", "zero1", "pole2", "zero2",
              "slew1", "slew2",
              "pole_sum", "pole_tap", "rclamp_over_rin", "bias_start", "kick1", "kick2",
              "droop2", "droop_tau"]
BAND = 0.5e-3
FREQ = np.logspace(5, 9, 401)


class Model:
    def __init__(self, params, folder):
        self.folder = os.path.abspath(folder)
        os.makedirs(self.folder, exist_ok=True)
        sources = [os.path.join(ROOT, os.path.expandvars(path)) for path in SOURCES]
        for path in sources:
            if not os.path.isfile(path):
                raise MeasureError(f"{path} is missing (make build makes the clock gate's model)")
        missing = [name for name in PARAMETERS if name not in params]
        if missing:
            raise MeasureError(f"model parameters missing: {', '.join(missing)}")
        self.vvp = os.path.join(self.folder, "schkomp_model_tb.vvp")
        command = ["iverilog", "-g2012", "-s", "schkomp_model_tb", "-o", self.vvp]
        command += [f"-Pschkomp_model_tb.{name}={params[name]:.9e}" for name in PARAMETERS]
        self._run(command + sources, "iverilog.log")

    def _run(self, command, log):
        with open(os.path.join(self.folder, log), "w") as handle:
            result = subprocess.run(command, cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        text = open(os.path.join(self.folder, log)).read()
        if result.returncode != 0 or "FATAL" in text or "error" in text.lower():
            raise MeasureError(f"{command[0]} failed, see {os.path.join(self.folder, log)}")
        return text

    def samples(self, mode, code):
        path = os.path.join(self.folder, f"{mode}_code{code}.dat")
        if os.path.exists(path):
            os.remove(path)
        self._run(["vvp", "-n", self.vvp, f"+mode={mode}", f"+code={code}", f"+out={path}"],
                  f"{mode}_code{code}.log")
        return model_measure.read_samples(path)

    def bandwidth(self, code):
        """-3 dB bandwidth and peaking from a small input step."""
        time, data = self.samples("ac", code)
        gains = model_measure.step_response(time, data[:, 1], data[:, 2], FREQ)
        return measure.bandwidth(FREQ, np.abs(gains))

    def settling(self, code):
        """Settling of both edges of a 0.5 V output step to 0.5 mV, the worse."""
        time, data = self.samples("step", code)
        return max(measure.settling(time, data[:, 1], data[:, 2], BAND))

    def wake(self, code):
        time, data = self.samples("wake", code)
        return model_measure.wake(time, data[:, 2], data[:, 3], data[:, 4], data[:, 5], BAND)

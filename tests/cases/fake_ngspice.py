"""Stand-in for ngspice in the noise model's tests.

Called as 'fake_ngspice.py -b DECK' in the run's folder. FAKE_MODE says what
it does: "fail" exits 1, "silent" prints nothing, "noraw" prints the figures
but writes no rawfile, "garbled" writes a rawfile cut short, "ok" writes a
good one. FAKE_KIT_SILENT makes the kit's poly resistors silent.
FAKE_DEVICES is a JSON map of device name to a flat contribution (V^2/Hz),
each written with a '_thermal' part as ngspice does.
"""
import json
import os
import re
import sys

mode = os.environ.get("FAKE_MODE", "ok")
deck = sys.argv[-1]
text = open(deck).read()
if mode == "fail":
    print("Error: the stand-in was told to fail")
    sys.exit(1)
if mode == "silent":
    sys.exit(0)
print("Using SPARSE 1.3 as Direct Linear Solver")

if deck == "noise_kit.sp":
    # every geometry 1 kOhm per 4.3 um of length, noise at 4kTR and 27 C
    for i, line in enumerate(re.findall(r"^XPR\d+ .*$", text, re.MULTILINE)):
        length = float(re.search(r"l=([\d.]+)", line).group(1))
        print(f"kit_r{i} = {1000 * length / 4.3}")
    for j, line in enumerate(re.findall(r"^XQR\d+ .*$", text, re.MULTILINE)):
        length = float(re.search(r"l=([\d.]+)", line).group(1))
        r = 1000 * length / 4.3
        print(f"kit_rq{j} = {r}")
        silent = os.environ.get("FAKE_KIT_SILENT")
        print(f"kit_nq{j} = {0.0 if silent else 4 * 1.380649e-23 * 300.15 * r}")
    sys.exit(0)

devices = json.loads(os.environ.get("FAKE_DEVICES", "{}"))
freqs = [10 * 10 ** (k / 20) for k in range(81)]
total = sum(devices.values())
print("vout_v = 3.3")
print("vfb_v = 1.25")
print(f"ngspice_total_v2 = {total * (freqs[-1] - freqs[0])}")
if mode == "noraw":
    sys.exit(0)
names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
for device in devices:
    names += [f"onoise_{device}", f"onoise_{device}_thermal"]
rows = []
for k, f in enumerate(freqs):
    values = [f, 1.0, total]
    for value in devices.values():
        values += [value, value]
    rows.append(f" {k}\t" + "\n\t".join(f"{v:.15e}" for v in values))
lines = ["Title: fake", "Date: now", "Plotname: Noise Spectral Density Curves",
         "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(freqs)}",
         "Variables:"]
lines += [f"\t{i}\t{n}\tvoltage^2-density" for i, n in enumerate(names)]
lines += ["Values:"] + rows
body = "\n".join(lines) + "\n"
if mode == "garbled":
    body = body[: len(body) // 2]
open("noise_spectrum.raw", "w").write(body)

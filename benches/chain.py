import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

from waves import read_table, tone_phasor

TONE_AMPLITUDE = 50e-9

table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "chain.dat"))
for section in ("d3", "d20", "d100"):
    low = abs(tone_phasor(table["time"], table[section], 1e3, periods=1))
    high = abs(tone_phasor(table["time"], table[section], 30e3, periods=30))
    print(f"{section[1:]} kHz section")
    print(f"z1k_dbohm = {20 * math.log10(low / TONE_AMPLITUDE):.3f}")
    print(f"z30k_dbohm_{section[1:]}k = {20 * math.log10(high / TONE_AMPLITUDE):.3f}")

table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "chain_100.dat"))
passband = abs(tone_phasor(table["time"], table["d500"], 100.0, periods=1))
print("500 Hz section")
print(f"z100_dbohm = {20 * math.log10(passband / TONE_AMPLITUDE):.3f}")

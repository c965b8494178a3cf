import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

from waves import read_table, thd_percent

table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "thd.dat"))
for section in ("d3", "d20", "d100", "d500"):
    print(f"thd_pct = {thd_percent(table['time'], table[section], 1e3, periods=2):.4f}")

# Deliberate test bug: a committed library from an older run whose rising-edge internal energies are
# 2.5 fJ high, past the unseen-point bound of 5% or 2 fJ. It edits ufc_inv_svt_1's rise_power values.
import re
from pathlib import Path

path = Path("liberty/nominal-bench/own1v8/ufc_inv_svt_1.lib")
text = path.read_text()
OFFSET_PJ = 0.0025


def raised(match):
    numbers = re.sub(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", lambda n: repr(float(n.group(0)) + OFFSET_PJ), match.group(2))
    return match.group(1) + numbers


pattern = re.compile(r"(rise_power \(\"[^\"]+\"\) \{\s*index_1 \([^)]*\);\s*index_2 \([^)]*\);\s*values )(\([^;]*\);)")
text, count = pattern.subn(raised, text)
if count == 0:
    raise SystemExit("no rise_power table found")
path.write_text(text)

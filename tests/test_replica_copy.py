# ============================================================================
# test_replica_copy.py  helper_edges carries pfd_dz's REFP replica unchanged
# ============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^x(?:rd|rz)\d[np]\s.*$", re.M)


def replica(path, names):
    """The replica's device lines, comments dropped, nodes renamed to pfd_dz's."""
    lines = []
    for line in DEVICE.findall((ROOT / path).read_text()):
        words = line.split("$")[0].split()
        lines.append(" ".join(names.get(word, word) for word in words))
    return lines


def test_helper_edges_copies_the_replica():
    own = replica("analog/pfd_dz.spice", {})
    copy = replica("benches/helper_edges.sp", {"db2": "REFP", "DIV": "refd"})
    assert own and copy == own

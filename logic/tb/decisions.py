# ============================================================================
# decisions.py  reader of recorded duty SAR decisions
# ============================================================================


def read_decisions(path):
    rows = []
    final = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                if text.startswith("# final"):
                    fields = dict(item.split("=") for item in text[len("# final"):].split())
                    final = {key: int(value) for key, value in fields.items()}
                continue
            parts = text.split()
            if len(parts) != 3:
                raise ValueError(f"{path}:{number}: expected 'chop trim duty_cmp', got {text!r}")
            chop, trim, decision = (int(part) for part in parts)
            if chop not in (0, 1) or decision not in (0, 1) or not 0 <= trim <= 63:
                raise ValueError(f"{path}:{number}: value out of range in {text!r}")
            rows.append((chop, trim, bool(decision)))
    if not rows:
        raise ValueError(f"{path}: no decisions")
    if final is None or set(final) != {"c0", "c1", "trim"}:
        raise ValueError(f"{path}: no final line with c0, c1 and trim")
    return rows, final

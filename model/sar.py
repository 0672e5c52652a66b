# ============================================================================
# sar.py  duty trim successive approximation, as in the RTL
# ============================================================================


def sar_code(duty_above, bits=6):
    if bits < 1:
        raise ValueError(f"bits must be at least 1, got {bits}")

    result = 0
    visits = []
    for bit in range(bits - 1, -1, -1):
        trial = result | (1 << bit)
        above = bool(duty_above(trial))
        visits.append((trial, above))

        # duty at or below half keeps the bit
        if not above:
            result = trial
    return result, visits


def chopped_trim(decide, bits=6):
    visits = []

    def run(chop):
        def duty_above(code):
            above = bool(decide(chop, code))
            visits.append((chop, code, above))
            return above
        code, _ = sar_code(duty_above, bits)
        return code

    c0 = run(0)
    c1 = run(1)
    trim = (c0 + c1 + 1) >> 1
    return trim, c0, c1, visits


def trim_failed(trim, bits=6):
    return trim == 0 or trim == (1 << bits) - 1

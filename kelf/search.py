"""The production trim search on the sign of the output phase."""

BITS = 5
TOP = (1 << BITS) - 1
TIE = 1e-9


def search(measure, target):
    """Binary search from code 16 on phi <= target, then the nearer of c and c + 1.

    measure(code) returns the output phase in degrees. Returns the kept code and the
    (code, phase) steps in the order they were measured.
    """
    measured = {}
    steps = []

    def read(code):
        if code not in measured:
            measured[code] = float(measure(code))
            steps.append((code, measured[code]))
        return measured[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if read(trial) <= target:
            code = trial

    candidates = [code] + ([code + 1] if code < TOP else [])
    errors = [abs(read(candidate) - target) for candidate in candidates]
    kept = candidates[1] if len(candidates) == 2 and errors[1] < errors[0] - TIE else code
    return kept, steps

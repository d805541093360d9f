import sys

N_INT = 27
FRAC = 2254438
GAIN = 2408
RESIDUE = 9876543
BAND = 8
SCALE = 1
THRESHOLD = 0.6
MASK = (1 << 24) - 1


def code_of(residue, gain):
    product = (residue >> 12) * gain + (1 << 15)
    return min(product >> 16, 255)


with open(sys.argv[1]) as data:
    names = data.readline().split()
    rows = [[float(x) for x in line.split()] for line in data if line.strip()]
column = {name: i for i, name in enumerate(names)}
with open(sys.argv[2]) as states:
    dumped = [[int(field) for field in line.split()] for line in states if line.strip()]


def bits(row, prefix, width):
    value = 0
    for i in reversed(range(width)):
        value = 2 * value + (row[column[f"v({prefix}{i})"]] > THRESHOLD)
    return value


def rising(name):
    index = column[name]
    return [after[0] for before, after in zip(rows, rows[1:]) if before[index] < THRESHOLD <= after[index]]


def at(time):
    low, high = 0, len(rows) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= time:
            low = middle
        else:
            high = middle
    return rows[low]


edges = rising("v(clk_dtc)")
if len(dumped) < len(edges) - 1:
    print(f"{len(dumped)} dumped states for {len(edges)} clk_dtc edges")
    sys.exit(1)

# state after the first edge as the preset leaves it, then the accumulator and code register
previous = (RESIDUE - FRAC) & MASK
residue, carry, carry_late = RESIDUE, RESIDUE < FRAC, previous < FRAC
code = code_of(previous, GAIN)
mismatches = 0
lines = []
for k in range(len(edges) - 1):
    if k > 0:
        gain = dumped[k - 1][2]
        code = code_of(residue, gain)
        total = residue + FRAC
        residue, carry, carry_late = total & MASK, total >> 24, carry
    p = (N_INT - 16) + carry_late
    row = at(edges[k + 1] - 1e-9)
    seen = (bits(row, "p", 4), bits(row, "c", 8), bits(row, "t", 8))
    expected = (p, code, dumped[k][3])
    if seen != expected or dumped[k][1] != residue:
        mismatches += 1
    if k < 12:
        lines.append(f"edge {k:3d} at {edges[k] * 1e9:8.3f} ns: p {seen[0]:2d} code {seen[1]:3d} trim {seen[2]:3d}"
                     f" residue {dumped[k][1]:8d} (expected {p:2d} {code:3d} {expected[2]:3d} {residue:8d})")

last = rows[-1]
static = (bits(last, "b", 4), bits(last, "s", 2))
enables = [int(last[column[f"v({name})"]] > THRESHOLD)
           for name in ("ring_en", "pump_en", "pfd_en", "vctrl_pre", "vctrl_dis", "lock")]

print("\n".join(lines))
print(f"band {static[0]}, scale {static[1]}, ring_en pump_en pfd_en vctrl_pre vctrl_dis lock {enables}")
print(f"{len(edges) - 1} edges checked, {mismatches} mismatches")

ok = mismatches == 0 and static == (BAND, SCALE) and enables == [1, 1, 1, 0, 0, 1]
sys.exit(0 if ok else 1)

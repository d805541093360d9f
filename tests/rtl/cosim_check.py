import sys

N_INT = 27
FRAC = 2254438
GAIN = 2408
THRESHOLD = 0.6

with open(sys.argv[1]) as data:
    names = data.readline().split()
    rows = [[float(x) for x in line.split()] for line in data if line.strip()]
column = {name: i for i, name in enumerate(names)}


def bits(row, prefix, width):
    value = 0
    for i in reversed(range(width)):
        value = 2 * value + (row[column[f"v({prefix}{i})"]] > THRESHOLD)
    return value


def rising(name):
    times = []
    index = column[name]
    for before, after in zip(rows, rows[1:]):
        if before[index] < THRESHOLD <= after[index]:
            times.append(after[0])
    return times


def falling(name):
    times = []
    index = column[name]
    for before, after in zip(rows, rows[1:]):
        if before[index] >= THRESHOLD > after[index]:
            times.append(after[0])
    return times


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
release = rising("v(rst_n)")[0]
first = next(k for k, t in enumerate(edges) if t > release)

# two edges of reset synchroniser, then the accumulator runs; p leaves reset at the preset ratio
residue, carry, p, code = 0, 0, N_INT - 16, 0
mismatches = 0
lines = []
for k in range(len(edges) - 1):
    if k >= first + 2:
        product = (residue >> 12) * GAIN + (1 << 15)
        code = min(product >> 16, 255)
        p = (N_INT - 16) + carry
        total = residue + FRAC
        residue, carry = total % (1 << 24), total >> 24
    row = at(edges[k + 1] - 1e-9)
    seen_p, seen_code = bits(row, "p", 4), bits(row, "c", 8)
    if (seen_p, seen_code) != (p, code):
        mismatches += 1
    if first <= k < first + 12:
        lines.append(f"edge {k - first:3d} at {edges[k] * 1e9:8.3f} ns: p {seen_p:2d} code {seen_code:3d}"
                     f" (expected {p:2d} {code:3d})")

last = rows[-1]
static = (bits(last, "t", 8), bits(last, "b", 4), bits(last, "s", 2))
enables = [last[column[f"v({name})"]] > THRESHOLD for name in ("ring_en", "pump_en", "vctrl_pre", "vctrl_dis")]

print("\n".join(lines))
print(f"ring_en rises at {rising('v(ring_en)')[0] * 1e9:.2f} ns, vctrl_dis falls at "
      f"{falling('v(vctrl_dis)')[0] * 1e9:.2f} ns, pump_en rises at {rising('v(pump_en)')[0] * 1e9:.2f} ns")
delay = min(t - e for t in rising("v(p0)") + falling("v(p0)") for e in edges if t > e)
print(f"p0 settles {delay * 1e9:.3f} ns after the clk_dtc edge at the buffer output")
print(f"trim {static[0]}, band {static[1]}, scale {static[2]}, enables {[int(x) for x in enables]}")
print(f"{len(edges) - 1 - first} edges checked, {mismatches} mismatches")

ok = mismatches == 0 and static == (128, 8, 1) and enables == [True, True, False, False]
sys.exit(0 if ok else 1)

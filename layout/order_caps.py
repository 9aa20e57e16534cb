import sys

# magic writes the coupling capacitors in an order that changes from run to run; a fixed order keeps
# the simulator's arithmetic, and so the oscillator's phase against the clock, the same in every run
path = sys.argv[1]
lines = open(path).read().split("\n")
caps = [line for line in lines if line.startswith("C")]
if not caps:
    sys.exit(f"{path}: no capacitor lines")
first = lines.index(caps[0])
if lines[first:first + len(caps)] != caps:
    sys.exit(f"{path}: the capacitor lines are not one block")


def key(line):
    fields = line.split()
    if len(fields) < 4:
        sys.exit(f"{path}: unreadable capacitor line: {line}")
    return (min(fields[1], fields[2]), max(fields[1], fields[2]), fields[3], line)


ordered = []
for number, line in enumerate(sorted(caps, key=key)):
    fields = line.split(" ", 1)
    ordered.append(f"C{number} {fields[1]}")
lines[first:first + len(caps)] = ordered
open(path, "w").write("\n".join(lines))

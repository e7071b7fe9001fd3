# Schematic for LVS

import os
import sys


def lines_of(path, seen):
    folder = os.path.dirname(path)
    out = []
    skipping = False
    for line in open(path):
        word = line.split()
        if word and word[0].lower() == ".include":
            name = os.path.normpath(os.path.join(folder, word[1].strip("\"'")))
            if name not in seen:
                seen.add(name)
                out += lines_of(name, seen)
            continue
        if word and word[0] == "+" and skipping:
            continue
        # drop the estimated wire loads, since extraction gives the drawn block its own
        skipping = len(word) > 2 and "cparasitic" in [w.lower() for w in word[1:]]
        if skipping:
            continue
        out.append(line)
    return out


source, target = sys.argv[1], sys.argv[2]
print("lvs_schematic: %s -> %s" % (source, target))
os.makedirs(os.path.dirname(target), exist_ok=True)
with open(target, "w") as handle:
    handle.write("* %s for LVS, written by layout/lvs_schematic.py; do not edit\n" % os.path.basename(source))
    handle.writelines(lines_of(os.path.normpath(source), {os.path.normpath(source)}))

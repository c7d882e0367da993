#!/usr/bin/env python3
# Playback's ngspice time over the characterisation's, from the two commands' logs

import re
import sys


def seconds(path):
    found = None
    with open(path) as log:
        for line in log:
            match = re.match(r"^olva: (\d+) ngspice runs on (\d+) workers in ([0-9.]+) s$", line.strip())
            if match:
                found = (int(match.group(1)), int(match.group(2)), float(match.group(3)))
    if found is None:
        sys.exit(f"{path}: no line of ngspice runs")
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: ngspice_ratio.py CHAR_LOG PLAYBACK_LOG")
    char, playback = seconds(sys.argv[1]), seconds(sys.argv[2])
    print(f"characterisation: {char[0]} ngspice runs on {char[1]} workers in {char[2]:.1f} s")
    print(f"playback: {playback[0]} ngspice runs on {playback[1]} workers in {playback[2]:.1f} s")
    print(f"playback over characterisation, ngspice time: {playback[2] / char[2]:.2f}")


if __name__ == "__main__":
    main()

import re
import sys
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rsil", "rppd", "rhigh", "cap_cmim"}


def quiet(text):
    """The netlist with every kit device's mismatch draw turned off (mm_ok=0)."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(word in KIT_DEVICES for word in words):
            if re.search(r"(?i)\bmm_ok\s*=", line):
                raise ValueError(f"a device already sets mm_ok: {line}")
            line, count = f"{line} mm_ok=0", count + 1
        lines.append(line)
    if not count:
        raise ValueError("no kit device found to quiet")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m benches.quiet SOURCE DESTINATION", file=sys.stderr)
        return 2
    source, destination = map(Path, argv)
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text(quiet(source.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import re
import sys

SUFFIX = {"L": "l", "H": "h"}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in SUFFIX:
        sys.exit("usage: pick_range.py L|H, with the output of 'signoff sim ... ac' on stdin")
    suffix = SUFFIX[sys.argv[1]]
    text = sys.stdin.read()
    line = re.search(r"(?m)^ac tt: (.*)$", text)
    if not line:
        sys.exit("pick_range.py: no 'ac tt:' line in the input:\n" + text[-2000:])
    figures = dict(part.strip().split("=", 1) for part in line[1].split(","))
    names = [f"fo_{suffix}_hz", f"q_{suffix}", f"lp_gain_db_{suffix}", f"bp_gain_db_{suffix}",
             f"hp_gain_db_{suffix}", f"lp_att_db_{suffix}"]
    missing = [name for name in names if name not in figures]
    if missing:
        sys.exit(f"pick_range.py: the ac bench printed no {', '.join(missing)}")
    print(f"range {sys.argv[1]}, tt, DDA and TA extracted from the drawn core, bias schematic:")
    for name in names:
        print(f"  {name.removesuffix('_' + suffix).replace('_' + suffix + '_', '_')} = {figures[name]}")


if __name__ == "__main__":
    main()

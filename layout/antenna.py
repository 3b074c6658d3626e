# ------------------------------------------------------------------------------
# antenna.py  Antenna errors of a drawn block in Magic
# ------------------------------------------------------------------------------
# Magic's antennacheck applies the ratios of the kit's Magic tech file. Its
# errors come back as feedback areas, which are counted here.
import argparse
import os
import subprocess
import sys
import tempfile

import gdstk

DONE = "antenna run done"

# A load of a cell that the GDS does not hold would make an empty one, so the
# script stops short of its last line instead.
SCRIPT = """\
gds read {gds}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{ quit -noprompt }}
load {cell}
select top cell
extract all
antennacheck
puts "feedback [feedback count]"
if {{[feedback count] > 0}} {{ feedback save {feedback} }}
puts "{done}"
quit -noprompt
"""


class AntennaError(Exception):
    pass


def count_errors(log, feedback_text):
    """Antenna errors among Magic's feedback, from its log and saved file."""
    if DONE not in log:
        raise AntennaError("Magic stopped before the end of the antenna script")
    counts = [line.split()[1] for line in log.splitlines() if line.startswith("feedback ")]
    if len(counts) != 1 or not counts[0].isdigit():
        raise AntennaError("no feedback count in Magic's log")
    total = int(counts[0])
    if total and feedback_text is None:
        raise AntennaError(f"{total} feedback areas but no saved feedback")
    entries = [line for line in (feedback_text or "").splitlines() if line.startswith("feedback add")]
    if len(entries) != total:
        raise AntennaError(f"{len(entries)} saved feedback areas, Magic counted {total}")
    return sum(1 for line in entries if "Antenna error" in line)


def run(gds, cell, rcfile):
    with tempfile.TemporaryDirectory() as folder:
        feedback = os.path.join(folder, "feedback.txt")
        script = os.path.join(folder, "antenna.tcl")
        with open(script, "w") as out:
            out.write(SCRIPT.format(gds=os.path.abspath(gds), cell=cell, feedback=feedback, done=DONE))
        try:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                                    cwd=folder, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise AntennaError(f"Magic did not run ({error})")
        text = None
        if os.path.exists(feedback):
            with open(feedback) as source:
                text = source.read()
        return count_errors(result.stdout, text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--rcfile", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/magic/sky130A.magicrc"))
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        cell = os.path.splitext(os.path.basename(path))[0]
        try:
            try:
                tops = gdstk.read_gds(path).top_level()
            except Exception as error:
                raise AntennaError(f"cannot read GDS ({error})")
            if len(tops) != 1:
                raise AntennaError(f"{len(tops)} top cells")
            cell = tops[0].name
            errors = run(path, cell, args.rcfile)
        except AntennaError as error:
            print(f"{cell}: FAIL {error}")
            failed = True
            continue
        print(f"{cell}: {errors} antenna errors")
        failed |= errors > 0
    print("antenna:", "FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

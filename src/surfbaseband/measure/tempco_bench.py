# Command bench with the resistor tempco

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from surfbaseband.measure import block
from surfbaseband.measure.ota import MeasureError
from surfbaseband.sizing import corners, tempco

DECK = "tempco.sp"
LOG = "tempco.log"
TARGET_HZ = 0.99e6  # the search's target at 27 C, as benches/ac.sp has it
NEEDED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
FIGURE = re.compile(r"\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\s*",
                    re.I)
ERROR = re.compile(r"\berror\b|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"could not find a valid modelname|undefined parameter", re.I)


class BenchError(RuntimeError):
    pass


def environment():
    missing = [name for name in NEEDED if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in NEEDED}


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the {what} {path}: {error.strerror}") from error


def corner_of(name):
    """The corner of the specification's table or of the crossings, by name."""
    for corner in corners.every():
        if corner.name == name:
            break
    else:
        raise BenchError(f"corner {name!r} is neither in {corners.SPECIFICATION.name} nor a crossing")

    # check SIGNOFF_RES against the table where signoff sets it
    stated = os.environ.get("SIGNOFF_RES")
    if stated and (None if stated == "typ" else stated) != corner.res:
        raise BenchError(f"SIGNOFF_RES is {stated} but corner {name} has res {corner.res or 'typ'}")
    return corner


def compose(deck, header, netlist, code=None, start=None):
    """Title line, header, netlist and the rest of the deck, with an optional trim code and an
    optional first code of the search."""
    title, _, rest = deck.partition("\n")
    lines = rest.splitlines(keepends=True)
    settings = []
    if code is not None:
        settings.append(f".param code={code}\n")
    if start is not None:
        settings.append(f".param start={start}\n")
    if settings:
        # place the code after the deck's own .param lines, because the last one wins in ngspice
        after = 0
        block = None
        for index, line in enumerate(lines):
            word = line.strip().split(maxsplit=1)[0].lower() if line.strip() else ""
            if word in (".control", ".subckt"):
                block = word
            elif word in (".endc", ".ends"):
                block = None
            elif block is None and word == ".param":
                after = index + 1
            elif block is None and word.startswith("+") and after == index:
                after = index + 1
        lines[after:after] = settings
    parts = [title + "\n", header, netlist]
    return "".join(part if part.endswith("\n") else part + "\n" for part in parts) + "".join(lines)


def simulate(folder, text):
    """Run ngspice on the deck in folder and give its figures as (name, value) pairs."""
    folder = Path(folder)
    (folder / DECK).write_text(text)
    done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    (folder / LOG).write_text(output)

    # sort figures from error lines
    figures = []
    errors = []
    for line in output.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            figures.append((match[1], match[2]))
        elif ERROR.search(line):
            errors.append(line.strip())
    if errors:
        raise BenchError(f"ngspice in {folder}: {errors[0]}")
    if done.returncode:
        raise BenchError(f"ngspice in {folder} exited with {done.returncode}")
    if not figures:
        raise BenchError(f"ngspice in {folder} printed no figure")
    return figures


def post(command, folder):
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    print(done.stdout, end="", flush=True)
    if done.returncode:
        raise BenchError(f"post {command!r} exited with {done.returncode}: {done.stderr[-1000:]}")


def first_guess(corner, scale, poles=block.POLES, target=TARGET_HZ):
    """The code whose hand pole, scaled as the search's netlist, lies nearest the target."""
    try:
        hand = {code: block.read_poles(poles, corner, code) / scale for code in range(8)}
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return min(hand, key=lambda code: (abs(hand[code] - target), code))


def searched_code(figures, folder):
    """The one trim code that a search run printed."""
    codes = [value for name, value in figures if name == "trim_code"]
    if len(codes) != 1:
        raise BenchError(f"the search in {folder} printed {len(codes)} trim codes, expected one")
    try:
        code = float(codes[0])
    except ValueError:
        raise BenchError(f"the search in {folder} printed trim code {codes[0]!r}") from None
    if code != int(code) or not 0 <= code < 8:
        raise BenchError(f"the search in {folder} gave trim code {codes[0]}, not one of 0 to 7")
    return int(code)


def run(deck, code=None, command=None, search=False, search_deck=None, plain=False):
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    try:
        temp = float(settings["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_TEMP {settings['SIGNOFF_TEMP']!r} is not a number") from error
    corner = corner_of(settings["SIGNOFF_CORNER"])
    original = read(settings["SIGNOFF_NETLIST"], "netlist")
    header = read(settings["SIGNOFF_HEADER"], "header")
    text = read(deck, "deck")

    # the die's code: the search deck's own search at 27 C on the netlist filtered for 27 C
    if search:
        if code is not None:
            raise BenchError("give either --code or --search, not both")
        warm = 1.0 if plain else tempco.factor(27.0, corner.sheet)
        searching = folder / "search"
        searching.mkdir(exist_ok=True)
        finder = read(search_deck, "search deck") if search_deck else text
        start = first_guess(corner.name, warm)
        found = simulate(searching, compose(finder, header, tempco.scale_netlist(original, warm),
                                            start=start))
        code = searched_code(found, searching)
        print(f"trim code {code} found at 27 C (res_xhigh_po lengths times {warm:.6f})",
              flush=True)

    # filter the netlist, unless plain, and build the deck
    scale = 1.0 if plain else tempco.factor(temp, corner.sheet)
    netlist = tempco.scale_netlist(original, scale)
    text = compose(text, header, netlist, code)
    print(f"{corner.name} at {temp:g} C, {corner.sheet:g} ohm/sq: res_xhigh_po lengths "
          f"times {scale:.6f}", flush=True)

    # simulate, then hand over to the post script
    for name, value in simulate(folder, text):
        print(f"{name} = {value}")
    if not plain:
        print(f"tempco_factor = {scale:.6f}", flush=True)
    if command:
        post(command, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m surfbaseband.measure.tempco_bench")
    parser.add_argument("deck", help="ngspice deck with a title line, a .control block and .end")
    parser.add_argument("--code", type=int, help="trim code handed over as .param code")
    parser.add_argument("--post", help="command run after ngspice, in the project root")
    parser.add_argument("--search", action="store_true",
                        help="find the trim code with the deck's own search on the netlist "
                             "filtered for 27 C, and hold it on the netlist filtered for the corner")
    parser.add_argument("--search-deck", help="the deck whose search gives the code, when it is "
                                              "not the deck itself")
    parser.add_argument("--plain", action="store_true",
                        help="leave the netlist unfiltered, for a bench that needs only the search")
    args = parser.parse_args(argv)
    try:
        run(args.deck, args.code, args.post, args.search, args.search_deck, args.plain)
    except (BenchError, tempco.TempcoError, corners.CornerError) as error:
        sys.exit(f"tempco_bench: {error}")


if __name__ == "__main__":
    main()

import pathlib
import re
import sys

DEVICES = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__res_high_po",
           "sky130_fd_pr__cap_mim_m3_1"}
MOS = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
OWN = re.compile(r"colsa\w*$")


def lines(text):
    """Logical lines, continuations joined, comments and end-of-line comments dropped."""
    joined = []
    for raw in text.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def problems(path):
    path = pathlib.Path(path)
    found, subcircuits = [], []
    for line in lines(path.read_text()):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            subcircuits.append(words[1])
        elif first.startswith("x"):
            model = next((word for word in reversed(words) if "=" not in word), "")
            parameters = {word.split("=")[0].lower() for word in words if "=" in word}
            if parameters & {"m", "mult"}:
                found.append(f"{words[0]}: m or mult on an instance")
            if model in MOS and not {"ad", "as", "pd", "ps"} <= parameters:
                found.append(f"{words[0]}: a MOS without ad, as, pd and ps")
            if model not in DEVICES and not OWN.match(model):
                found.append(f"{words[0]}: {model} is neither a permitted kit device nor a COLSA cell")
        elif first[0] in "mrcqdjbegfhlkvi" and not first.startswith("."):
            if not (first.startswith("c") and re.match(r"cw", first)):
                found.append(f"{words[0]}: an ideal element in a block")
    if subcircuits != [path.stem]:
        found.append(f"the file holds the subcircuits {subcircuits}, not exactly {path.stem}")
    return [f"{path}: {problem}" for problem in found]


def main(paths):
    found = [problem for path in paths for problem in problems(path)]
    print("\n".join(found) or f"{len(paths)} netlists keep the project's rules")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

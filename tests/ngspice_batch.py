import re
import subprocess


def run_deck(folder, deck):
    # figures are the deck's echoed "name = number" lines
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=60)
    if done.returncode:
        raise RuntimeError(done.stderr)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return {name: float(value) for name, value in figures.items()}, done.stdout

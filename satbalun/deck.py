import os
import re
import subprocess

TOKEN = re.compile(r"\$([A-Z][A-Z_]*)")
PRINTED = re.compile(r"^(\S+)\s+=\s+(\S+)$")


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def simulate(folder, deck, tokens):
    """Fill the deck file's $TOKENS, run it in the run folder under the deck's name, and return its log."""
    name = deck.stem
    text = deck.read_text()

    def fill(match):
        if match.group(1) not in tokens:
            raise BenchError(f"{deck.name}: no value for ${match.group(1)}")
        return tokens[match.group(1)]

    path = folder / deck.name
    path.write_text(TOKEN.sub(fill, text))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    failed = [line for line in text.splitlines() if re.search(r"\berror\b|simulation interrupted|no simulations run", line, re.I)]
    if done.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed ({failed[0] if failed else 'exit ' + str(done.returncode)}), see {folder / (name + '.log')}")
    return text


def printed(log, names):
    """{name: value} of the log's "name = value" lines, each of `names` among them."""
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable value in {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the operating point did not print {', '.join(missing[:3])}")
    return values

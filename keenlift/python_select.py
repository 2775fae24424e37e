import argparse
import glob
import os
import subprocess
import sys

# This script runs before any venv exists, under whatever python3 the machine has, so it
# must keep to Python 3.8.

# An interpreter inside a venv is refused, because rebuilding that venv would delete it.
# Links are resolved so that a venv never points into a temporary folder of links.
PROBE = """
import os, sys, venv, ensurepip
if sys.prefix != sys.base_prefix:
    sys.exit(1)
print(os.path.realpath(sys.executable))
print("%d.%d.%d" % sys.version_info[:3])
"""


def parse_version(text):
    return tuple(int(part) for part in text.split("."))


def version_text(version):
    return ".".join(str(part) for part in version)


def probe(command):
    """Run an interpreter and return its real path and version, or None if it fails."""
    try:
        result = subprocess.run([command, "-c", PROBE], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.SubprocessError):
        return None
    lines = result.stdout.splitlines()
    if result.returncode != 0 or len(lines) != 2:
        return None
    try:
        version = parse_version(lines[1])
    except ValueError:
        return None
    if len(version) != 3:
        return None
    return lines[0], version


def accepts(version, low, high):
    return low <= version[:2] <= high


def choose(commands, low, high):
    for command in commands:
        found = probe(command)
        if found and accepts(found[1], low, high):
            return found
    return None


def candidates(low, high, pyenv_root):
    """python3 first, then every minor version in range from the newest down."""
    def patch(path):
        name = os.path.basename(os.path.dirname(os.path.dirname(path)))
        return [int(part) if part.isdigit() else -1 for part in name.split(".")]

    commands = ["python3"]
    for minor in range(high[1], low[1] - 1, -1):
        commands.append(f"python3.{minor}")
        installed = glob.glob(os.path.join(pyenv_root, "versions", f"3.{minor}.*", "bin", f"python3.{minor}"))
        commands.extend(sorted(installed, key=patch, reverse=True))
    return commands


def write_stamp(path, executable, version):
    """Rewrite the stamp only when it changes, so make sees a new time only then."""
    text = f"{executable}\n{version_text(version)}\n"
    try:
        with open(path) as stamp:
            if stamp.read() == text:
                return False
    except OSError:
        pass
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as stamp:
        stamp.write(text)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the interpreter for a venv.")
    parser.add_argument("--venv", required=True)
    parser.add_argument("--low", required=True, type=parse_version)
    parser.add_argument("--high", required=True, type=parse_version)
    parser.add_argument("--reason", required=True)
    parser.add_argument("--variable", required=True)
    parser.add_argument("--force", default="")
    parser.add_argument("--stamp")
    args = parser.parse_args(argv)
    wanted = f"Python {version_text(args.low)} to {version_text(args.high)}"

    if args.force:
        found = probe(args.force)
        if found is None:
            sys.exit(f"{args.variable}={args.force} does not run, lacks venv and ensurepip, or is inside a venv")
        if not accepts(found[1], args.low, args.high):
            sys.exit(f"{args.variable}={args.force} is Python {version_text(found[1])}, "
                     f"but {args.venv} needs {wanted} ({args.reason})")
    else:
        pyenv_root = os.environ.get("PYENV_ROOT") or os.path.expanduser("~/.pyenv")
        found = choose(candidates(args.low, args.high, pyenv_root), args.low, args.high)
        if found is None:
            sys.exit(f"no {wanted} for {args.venv} ({args.reason}): "
                     f"install python{version_text(args.high)} or set {args.variable}=...")

    executable, version = found
    if args.stamp is None or write_stamp(args.stamp, executable, version):
        print(f"{args.venv}: {executable} (Python {version_text(version)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Run a command and print the bench logs that it writes as they grow

import argparse
import subprocess
import sys
import time
from pathlib import Path

POLL_S = 1.0


def new_lines(logs, read):
    """Lines added to each log since the last call, with its point's folder name, and the new read offsets."""
    found = []
    for log in sorted(logs):
        text = log.read_text(errors="replace")
        start = read.get(log, 0)
        # Keep a line that is still being written for the next call.
        end = text.rfind("\n", start) + 1
        found += [f"  {log.parent.name}: {line}" for line in text[start:end].splitlines()]
        read[log] = max(start, end)
    return found


def follow(folder, command, poll_s=POLL_S):
    """Run the command, printing every command.log under folder while it runs, and return its exit code and
    output."""
    folder = Path(folder)
    read = {}
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = []
    while True:
        try:
            out, _ = process.communicate(timeout=poll_s)
            output.append(out)
            break
        except subprocess.TimeoutExpired:
            pass
        for line in new_lines(folder.glob("**/command.log"), read):
            print(line, flush=True)
    for line in new_lines(folder.glob("**/command.log"), read):
        print(line, flush=True)
    return process.returncode, "".join(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a command and print the bench logs under a folder as they grow.")
    parser.add_argument("folder", help="where the command writes its runs")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the command, after --")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        print("follow: no command given", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        code, output = follow(args.folder, command)
    except FileNotFoundError as error:
        print(f"follow: {error}", file=sys.stderr)
        return 2
    print(output, end="")
    print(f"ended after {time.monotonic() - start:.0f} s with exit code {code}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())

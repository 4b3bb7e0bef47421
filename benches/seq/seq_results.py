import argparse
import re
import sys

# Each result line is printed once, at the end of its run, beside one marked line per miss.
RESULTS = {"failures": "FAIL ", "unknown_outputs": "UNKNOWN "}


class LogError(Exception):
    pass


def result(text, name):
    """The count a run printed as 'name = N', checked against its marked lines."""
    values = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise LogError(f"expected one '{name} = N' line, found {len(values)}")
    if not values[0].isdigit():
        raise LogError(f"{name} is not a count: {values[0]}")
    count = int(values[0])
    marked = sum(1 for line in text.splitlines() if line.startswith(RESULTS[name]))
    if marked != count:
        raise LogError(f"{name} = {count} but {marked} lines are marked '{RESULTS[name].strip()}'")
    return count


def read_result(path, name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from error
    try:
        return result(text, name)
    except LogError as error:
        raise LogError(f"{path}: {error}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", required=True, help="log of one simulator's bench run")
    parser.add_argument("--reset", action="append", required=True, help="log of a reset test run")
    args = parser.parse_args()

    try:
        failures = sum(read_result(path, "failures") for path in args.bench)
        unknown = sum(read_result(path, "unknown_outputs") for path in args.reset)
    except LogError as error:
        print(f"seq_results: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

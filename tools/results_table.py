"""The rows of a signoff report as a Markdown table for the README."""

import argparse
import json
import pathlib
import sys

STATUS = {"pass": "met", "fail": "missed", "error": "no value"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=pathlib.Path, help="report.json of a signoff run")
    args = parser.parse_args()
    try:
        report = json.loads(args.report.read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"{args.report}: no spec rows ({error})")
    if not items:
        sys.exit(f"{args.report}: no spec rows")

    print("| Row | Status | Worst figure, limit and spread |")
    print("|---|---|---|")
    for item in items:
        status = STATUS.get(item["status"], item["status"])
        if item.get("pending"):
            status += ", listed"
        text = item["text"].replace("|", "/")
        print(f"| {item['name']} | {status} | {text} |")


if __name__ == "__main__":
    main()

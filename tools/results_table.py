"""Markdown table of every row from a sign-off run's spec/values.csv, for the README."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path


def rows(config):
    table = tomllib.loads(config.read_text())
    found = []
    if "include" in table:
        found += rows(Path(table["include"]))
    return found + table.get("spec", [])


def limit(row):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    text = " and ".join(part for part in parts if part) or "printed"
    return f"{text} {row.get('unit', '')}".strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--config", type=Path, default=Path("signoff/cieflax.toml"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    arguments = parser.parse_args()
    if not arguments.values.is_file():
        sys.exit(f"{arguments.values}: no such file")
    measured = {}
    with arguments.values.open() as file:
        for record in csv.DictReader(file):
            measured.setdefault(record["row"], []).append(record)
    pending = {line.split()[0].rsplit(":", 1)[-1] for line in arguments.pending.read_text().splitlines()
               if line.strip() and not line.startswith("#") and ":spec:" in line.split()[0]}
    print("| row | figure | limit | corners | worst | where | source | status |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows(arguments.config):
        name = row["name"]
        corners = ", ".join(row.get("corners", ["tt", "slow", "fast"]))
        status = "stretch" if row.get("stretch") else "pending" if name in pending else "met"
        records = measured.get(name, [])
        if not records:
            print(f"| {name} | {row['figure']} | {limit(row)} | {corners} | not measured | | | {status} |")
            continue
        values = [float(record["value"]) for record in records]
        worst = min(values) if "min" in row else max(values)
        where = records[values.index(worst)]["where"]
        source = records[0]["netlist"]
        print(f"| {name} | {row['figure']} | {limit(row)} | {corners} | {worst:.4g} | {where} | {source} | {status} |")


if __name__ == "__main__":
    main()

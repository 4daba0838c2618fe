"""Command line of saddle-shift."""

import argparse
import sys

from saddle_shift.kit import KIT, SetupError
from saddle_shift.rules import check as rules_check
from saddle_shift.rules import sg13g2, site


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="saddle-shift",
        description="Level-shifter slices for IHP SG13G2 and their views.",
    )
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # rules
    rules = commands.add_parser("rules", help="rule table of the kit")
    actions = rules.add_subparsers(dest="action", required=True, metavar="ACTION")
    check = actions.add_parser("check", help="compare the rule table and site facts with the kit")
    check.add_argument("--kit", default=KIT, help=f"kit folder under PDK_ROOT (default {KIT})")

    return parser


def run_rules_check(args: argparse.Namespace) -> int:
    failures = rules_check.check(args.kit)
    if failures:
        for failure in failures:
            print(failure)
        return 1
    print(f"rules check: {len(sg13g2.RULES)} rules, {len(site.FACTS)} facts, all match")
    return 0


def run_rules(args: argparse.Namespace) -> int:
    return {"check": run_rules_check}[args.action](args)


DISPATCH = {
    "rules": run_rules,
}


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    try:
        return DISPATCH[args.command](args)
    except SetupError as error:
        print(f"saddle-shift: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

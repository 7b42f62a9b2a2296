"""ilseq command line"""

import argparse
import importlib
import sys

# command name, module, help line, and the prefix of its functions where a module has two
COMMANDS = [
    ("kit-gaps", "ilseq.kit_gaps", "list the kit's nearest cell for each planned cell"),
    ("measure", "ilseq.template", "measure the physical template from the kit"),
    ("generate", "ilseq.generate", "write layout/CELL.py from cells/CELL/layout.py"),
    ("lef", "ilseq.lef", "write lef/CELL.lef from build/gds/CELL.gds"),
    ("verilog", "ilseq.verilog", "write verilog/CELL.v from the typical Liberty"),
    ("characterise", "ilseq.chardb", "measure the extracted cell at one corner if its key changed"),
    ("check-char", "ilseq.chardb", "compare the database keys of a configuration's cells", "check_"),
    ("liberty", "ilseq.liberty", "write Liberty from the kept measurements"),
    ("datasheet", "ilseq.datasheet", "write doc/datasheets/CELL.md from the last sign-off run"),
    ("merit", "ilseq.merit", "block hold and setup slacks of a cell beside sg13g2_dfrbpq_1"),
]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="ilseq")
    commands = parser.add_subparsers(dest="command", required=True)

    # import only the module of the command asked for
    modules = {}
    for name, module_name, help_line, *prefix in COMMANDS:
        sub = commands.add_parser(name, help=help_line)
        if argv and argv[0] == name:
            module = importlib.import_module(module_name)
            prefix = prefix[0] if prefix else ""
            modules[name] = getattr(module, f"{prefix}main")
            getattr(module, f"{prefix}arguments" if prefix else "add_arguments")(sub)
    args = parser.parse_args(argv)

    try:
        return modules[args.command](args) or 0
    except (OSError, ValueError) as error:
        print(f"ilseq {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

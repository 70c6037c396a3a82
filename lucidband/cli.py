import argparse
import importlib
import sys

from .errors import LucidbandError

COMMANDS = {
    "tables": ("devices", "characterise sg13_lv_nmos and sg13_lv_pmos at every corner into build/tables"),
    "size": ("size", "size the stage 1 core from the tables and write design/ifamp.sizes.toml"),
    "schematic": ("schematic", "write the xschem schematics from their templates"),
    "layout": ("layout", "write the GDS of every cell into build/gds"),
    "rings": ("guardring", "check the guard-ring rule on a GDS"),
    "spiral": ("spiral", "model a tapped spiral, or choose the stage 1 transformer with --choose"),
    "budget": ("budget", "time the amplifier model against the confirmation deck on the same candidates"),
    "predict": ("predict", "hold the sizer's prediction to a bench's run (yin: the stage 1 input admittance)"),
    "extract": ("extract", "extract a cell that holds spirals, or check an extraction against its schematic"),
    "coupled": ("coupled", "write an extracted cell's spirals out as paths coupled by their mutual inductance"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="lucidband")
    parser.add_argument("command", choices=sorted(COMMANDS), help="; ".join(
        f"{name}: {text}" for name, (_, text) in sorted(COMMANDS.items())))
    parser.add_argument("args", nargs=argparse.REMAINDER)
    options = parser.parse_args(argv)
    module = importlib.import_module(f"lucidband.{COMMANDS[options.command][0]}")
    try:
        return module.main(options.args) or 0
    except LucidbandError as error:
        print(f"lucidband {options.command}: {error}", file=sys.stderr)
        return 2


def run(command):
    """Entry of `python -m lucidband.MODULE`, with the same error handling as the console script."""
    sys.exit(main([command, *sys.argv[1:]]))


if __name__ == "__main__":
    sys.exit(main())

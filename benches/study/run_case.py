"""Run one study deck at one corner of the specification, with .param overrides (name=value)."""
import re
import sys
from pathlib import Path

from lucidband.ngspice import MOS_LIBRARY, run
from lucidband.spec import corners


def deck_at(text, corner):
    text = re.sub(r"^\.lib cornerMOSlv\.lib mos_\w+$", f".lib cornerMOSlv.lib {MOS_LIBRARY[corner.process]}",
                  text, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {corner.temp:g}", text, flags=re.M)
    return re.sub(r"^\.param vdd=\S+", f".param vdd={corner.vdd:g}", text, flags=re.M)


def main(argv):
    deck, name, overrides = Path(argv[0]), argv[1], argv[2:]
    corner = {corner.name: corner for corner in corners()}[name]
    text = deck_at(deck.read_text(), corner)
    for item in overrides:
        key, value = item.split("=")
        text = re.sub(rf"^(\.param .*\b{key}=)\S+", rf"\g<1>{value}", text, count=1, flags=re.M)
    folder = Path("build/study") / "_".join([deck.stem, name, *overrides])
    for key, value in run(text, folder).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])

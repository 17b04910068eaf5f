"""Run-time copy of the kit's sg13g2 cell models that Icarus can compile."""

import re
import sys
from pathlib import Path

SPECIFY = re.compile(r"^\s*specify\b.*?^\s*endspecify\b[^\n]*\n", re.S | re.M)
DELAYED = re.compile(r"\bwire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;")


def without_timing(text):
    # Icarus stops at the models' ifnone edge paths, so the specify blocks
    # go. Their timing checks also drive the flip-flops' delayed_* inputs,
    # which we tie straight to the pins they stand for.
    modules = text.split("endmodule")
    for index, module in enumerate(modules):
        module = SPECIFY.sub("", module)
        ties = []
        for declared in DELAYED.finditer(module):
            for name in re.split(r"\s*,\s*", declared.group(1)):
                ties.append(f"\tassign {name} = {name[len('delayed_'):]};\n")
        if ties:
            module = module.rstrip() + "\n" + "".join(ties)
        modules[index] = module
    return "endmodule".join(modules)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 flow/cell_models.py KIT_MODELS OUT", file=sys.stderr)
        return 2
    source, out = Path(argv[1]), Path(argv[2])
    text = without_timing(source.read_text())
    if "specify" in text or "$setuphold" in text:
        print("cell_models: a specify block was left in", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ----------------------------------------------------------------------------
# cb_core.py   drawn core: bias, divider and comparator
# ----------------------------------------------------------------------------
# klayout -zz -rd output=build/gds/cb_core.gds -r layout/cb_core.py
# With -rd block=bias (divider, comparator) one block is drawn alone, labelled, for its own LVS.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import Drawing, Gap, Mos, Resistor, RowCell, Tap  # noqa: E402

BLOCK_PORTS = {
    "bias":       ["VDDA", "AGND", "EN", "IBCMP", "IBSS", "BIASOK"],
    "divider":    ["VOUT", "SW", "FB", "AGND"],
    "comparator": ["VDDA", "AGND", "EN", "FB", "REF", "SS", "IBCMP", "CMP"],
}


# ============================================================================ bias

def bias(drawing):
    raise NotImplementedError("cb_bias is not drawn yet")


# ============================================================================ divider

def divider(drawing):
    raise NotImplementedError("cb_divider is not drawn yet")


# ============================================================================ comparator

def comparator(drawing):
    raise NotImplementedError("cb_comparator is not drawn yet")


# ============================================================================ top

def block_alone(drawing, name):
    block = {"bias": bias, "divider": divider, "comparator": comparator}[name](drawing)
    for net in BLOCK_PORTS[name]:
        drawing.label(block.cell, "Metal3", net, block.column_x[net], block.top - 0.2)
    return block.cell


def main():
    drawing = Drawing()
    name = globals().get("block")
    if name:
        block_alone(drawing, name)
    else:
        raise NotImplementedError("the top cell is not drawn yet")
    target = globals().get("output") or f"build/gds/{'cb_' + name if name else 'cb_core'}.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    drawing.layout.write(target)


if __name__ == "__main__":
    main()

import os
import sys
from pathlib import Path

from coepac import loopgain


def rhigh_bodies(text, cell):
    """How many rhigh units of .subckt CELL have their body on each net."""
    inside, counts = False, {}
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            if inside:
                break
        elif inside and words[0][:1].lower() == "x":
            nodes, model = loopgain.instance_nodes(line)
            if model.lower() == "rhigh":
                if len(nodes) != 3:
                    raise ValueError(f"rhigh {words[0]} has {len(nodes)} terminals, not 3")
                counts[nodes[2]] = counts.get(nodes[2], 0) + 1
    if not counts:
        raise ValueError(f"no rhigh unit in .subckt {cell}")
    return counts


def main():
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        counts = rhigh_bodies(netlist.read_text(), "tia")
    except KeyError:
        print("bodies: SIGNOFF_NETLIST is not set; run this through signoff", file=sys.stderr)
        return 1
    except (OSError, ValueError, loopgain.LoopError) as error:
        print(f"bodies: {error}", file=sys.stderr)
        return 1
    # a body on any other net is a well tied to the wrong node
    print(f"rf_bodies_clamp = {counts.pop('clamp', 0)}")
    print(f"rf_bodies_out = {counts.pop('out', 0)}")
    print(f"rf_bodies_other = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

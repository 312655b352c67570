#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# driver_rl.py   data pad source resistance and return loss
# ------------------------------------------------------------------------------
"""Eight slices and the pad protection on one pad, one slice on at a time.

The sixteen cases (slice k on, d = 1 or d = 0) are chosen by the parameters
on_slice and up between runs of one deck.  The 50 ohm reference returns to
the opposite rail, which is the line's level when the slice launches an
edge, so the pad sits near vdrv/2 and the source resistance is read there.
"""
import spicerun

SLICES         = 8
POLARITIES     = ("up", "dn")
INPUT_OHMS     = 1000     # series resistor of every static gate input
REFERENCE_OHMS = 50
F_START        = 100e6
F_STOP         = 1e9
F_POINTS       = 91


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def case_name(k, polarity):
    return f"s{k}_{polarity}"


def cases():
    return [(k, p) for k in range(SLICES) for p in POLARITIES]


def input_pin(node, level):
    """A static gate input fed from LEVEL through a resistor."""
    return f"V{node} {node}_src 0 {level}\nR{node} {node}_src {node} {INPUT_OHMS}\n"


def pad_netlist():
    """Eight slices on one pad, slice on_slice open and driving up or down."""
    text = ".param on_slice=0 up=1\n"
    text += input_pin("d", "{vdd*up}") + input_pin("phb", "0")
    for j in range(SLICES):
        text += input_pin(f"pha{j}", f"{{(on_slice == {j}) ? vdd : 0}}")
        text += f"X{j} d pha{j} phb pad vdrv vdd 0 tx_slice\n"
    text += "XE pad vdd 0 pad_esd\n"
    text += "Vref ref 0 dc {vdrv*(1 - up)} ac 1\n"
    text += f"Rref ref pad {REFERENCE_OHMS}\n"
    return text


def off_netlist():
    """One slice off, and the pad protection alone, each on its own node."""
    text = "* one slice off\n"
    text += input_pin("d_off", "0") + input_pin("pha_off", "0")
    text += input_pin("phb_off", "0")
    text += "Xoff d_off pha_off phb_off pad_off vdrv vdd 0 tx_slice\n"
    text += "Voff pad_off 0 dc {vdrv/2} ac 1\n"
    text += "* pad protection alone\n"
    text += "Xesd pad_esd vdd 0 pad_esd\n"
    text += "Vesd pad_esd 0 dc {vdrv/2} ac 1\n"
    return text


def control():
    """Per case an operating point for Rs and an AC sweep for the return loss."""
    text = ".control\nset num_threads=1\n"
    for k, polarity in cases():
        name = case_name(k, polarity)
        text += f"alterparam on_slice={k}\n"
        text += f"alterparam up={1 if polarity == 'up' else 0}\n"
        text += "reset\nop\n"
        others = " + ".join(f"v(pha{j})" for j in range(SLICES) if j != k)
        text += f"let on_{name} = v(pha{k})/v(vdd)\n"
        text += f"let off_{name} = ({others})/v(vdd)\n"
        text += f"let data_{name} = v(d)/v(vdd)\n"
        text += f"print on_{name} off_{name} data_{name}\n"
        if polarity == "up":
            text += f"let rs_{name} = (v(vdrv) - v(pad))/i(vref)\n"
        else:
            text += f"let rs_{name} = v(pad)/(-i(vref))\n"
        text += f"print rs_{name}\n"
        text += f"ac lin {F_POINTS} {F_START:g} {F_STOP:g}\n"
        # a 1 V source behind 50 ohm makes the reflection 2 v(pad) - 1
        text += f"let rl_{name} = vecmin(-db(2*v(pad) - 1))\n"
        text += f"print rl_{name}\n"
    text += "let omega = 2*pi*frequency\n"
    text += "let off_load_ff = vecmax(-imag(i(voff))/omega)*1e15\n"
    text += "let pad_esd_ff = vecmax(-imag(i(vesd))/omega)*1e15\n"
    text += "print off_load_ff\nprint pad_esd_ff\nrusage all\n.endc\n"
    return text


def deck_body():
    text = "Vdd vdd 0 {vdd}\nVdrv vdrv 0 {vdrv}\n"
    return text + pad_netlist() + off_netlist() + control()


def case_figures():
    names = [case_name(k, p) for k, p in cases()]
    return ([f"{kind}_{n}" for kind in ("on", "off", "data", "rs", "rl") for n in names]
            + ["off_load_ff", "pad_esd_ff"])


def check_selection(values):
    """Every case must have had exactly its own slice open and its own data."""
    for k, polarity in cases():
        name = case_name(k, polarity)
        data = 1.0 if polarity == "up" else 0.0
        if (abs(values[f"on_{name}"] - 1) > 0.01 or abs(values[f"off_{name}"]) > 0.01
                or abs(values[f"data_{name}"] - data) > 0.01):
            raise spicerun.SpiceError(f"driver_rl: case {name} ran with the wrong inputs")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def summarize(values):
    """Reduce the per-case values to the bench's figures.

    The return loss is the worst case; the pull-up and pull-down resistances
    are averaged over the slices, and the extremes taken over all cases.
    """
    missing = [f for f in case_figures() if f not in values]
    if missing:
        raise spicerun.SpiceError(f"driver_rl: no value for {', '.join(missing)}")
    check_selection(values)
    rl = [values[f"rl_{case_name(k, p)}"] for k, p in cases()]
    up = [values[f"rs_{case_name(k, 'up')}"] for k in range(SLICES)]
    down = [values[f"rs_{case_name(k, 'dn')}"] for k in range(SLICES)]
    for value in up + down:
        if not value > 0:
            raise spicerun.SpiceError(f"driver_rl: resistance {value} is not positive")
    return {
        "rl_min_db": min(rl),
        "rs_up_ohm": sum(up) / len(up),
        "rs_down_ohm": sum(down) / len(down),
        "rs_max_ohm": max(up + down),
        "rs_min_ohm": min(up + down),
        "off_load_ff": values["off_load_ff"],
        "pad_esd_ff": values["pad_esd_ff"],
    }


def measure(corner):
    values = spicerun.run(corner, "driver_rl", deck_body(), case_figures())
    return summarize(values)


def bench(corner):
    spicerun.emit(measure(corner))


if __name__ == "__main__":
    spicerun.main(bench)

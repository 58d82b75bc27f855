#!/usr/bin/env python3
# ==============================================================================
# write_netlists.py    Types out the regular column and macro netlists
# ==============================================================================

import argparse
import os
import re

WORDS = 16
BITS = 16

BANNER = """* ==============================================================================
* {name:<17s}{title}
* ==============================================================================
* Written by scripts/write_netlists.py. Edit the script, not this file.
"""


def bus(prefix, count):
    return " ".join(f"{prefix}{i}" for i in range(count))


def continued(words, per_line=16):
    lines = []
    for start in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[start:start + per_line]))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

def column():
    wordlines = bus("wwl", WORDS).split() + bus("rwl", WORDS).split()
    text = [BANNER.format(name="column.spice", title="One read/write column of 16 cells")]
    text.append("\n.subckt column q qb\n" + continued(wordlines)
                + "\n+ wdata pre_n sae vcas vref vddp vdda vdd vss\n")

    text.append("\n* cells\n")
    for row in range(WORDS):
        text.append(f"xcell{row:<2d}  wbl wblb rbl wwl{row:<2d} rwl{row:<2d} vdda vss bitcell\n")

    text.append("""
* bitline periphery
xpre     rbl  pre_n vddp                        precharge
xref     refn pre_n vref vdd vss                ref_sample
xwrite   wbl  wblb  wdata vddp vss              write_driver
xsense   hi_n lo_n  rbl refn sae vcas vddp vss  sense_amp
xlatch   q    qb    hi_n lo_n vddp vss          dout_latch

* Wire capacitance comes from the extracted layout (layout/column.tcl), so
* the column holds no estimated wire loads.

* matched gate capacitance on both amplifier inputs
* About 25 fF each, so the common-mode kick of the input pair (its gates are
* as large as the bitline) stays small and cannot turn into a differential
* error when the two inputs see slightly different loads.
xcap_rbl  vss rbl  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap_refn vss refn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
""")
    text.append(".ends\n")
    return "".join(text)


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def macro():
    wordlines = bus("wwl", WORDS).split() + bus("rwl", WORDS).split()
    ports = ("clk reset_n sleep ready en we " + bus("a", 4) + " " + bus("d", BITS) + " "
             + bus("dout", BITS) + " ibias vref vdd vdda vss").split()
    text = [BANNER.format(name="wakesram.spice", title="16 x 16 8T SRAM macro, power-gated periphery")]
    text.append("\n.subckt wakesram\n" + continued(ports) + "\n")

    text.append("""
* ------------------------------------------------------------------------------
* Always-on domain
* ------------------------------------------------------------------------------
xseq     clk reset_n sleep seq_ready hdr_n seq_iso seq_rst bias_en boost vdd vss wake_seq

* buf_4 for 32 wordline clamps, 16 output gates and the PRE_N gate
xbuf_iso seq_iso   vss vss vdd vdd iso      merged_buf_4
xbuf_rst seq_rst   vss vss vdd vdd peri_rst merged_buf_2
xbuf_rdy seq_ready vss vss vdd vdd ready    merged_buf_2

xhdr     vddp hdr_n vdd vss header

* ------------------------------------------------------------------------------
* Gated periphery
* ------------------------------------------------------------------------------
""")
    control_ports = (bus("ra", 4) + " " + bus("wd", BITS)
                     + " rwlen wwlen pre_n clkb rd clk en we " + bus("a", 4) + " " + bus("d", BITS)
                     + " ready sleep peri_rst iso vddp vdd vss control").split()
    text.append("xctl\n" + continued(control_ports) + "\n")
    # the decoder lists its read wordlines first
    decoder_lines = bus("rwl", WORDS).split() + bus("wwl", WORDS).split()
    text.append("xrow\n" + continued(decoder_lines + bus("ra", 4).split()
                                      + "rwlen wwlen iso vddp vss row_decoder".split()) + "\n")
    text.append("""xbias    vcas vdly vdlyp ibias bias_en boost vddp vss bias
xsae     sae clkb rd vdly vdlyp vddp vss sae_delay

* VDDP decoupling, 12 x 50 um2 of gate for about 5 pF
""")
    for index in range(12):
        text.append(f"xcap{index:<2d}   vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5"
                    " ad=2.9 as=2.9 pd=20.58 ps=20.58\n")

    text.append("""
* estimated wire across 16 columns
cw_vddp  vddp  vss 1p
cw_vref  vref  vss 30f
cw_vcas  vcas  vss 30f
cw_pre   pre_n vss 40f
cw_sae   sae   vss 40f
cw_clkb  clkb  vss 30f
cw_iso   iso   vss 40f

* ------------------------------------------------------------------------------
* Columns and output isolation
* ------------------------------------------------------------------------------
""")
    for bit in range(BITS):
        words = [f"q{bit}", f"qb{bit}"] + wordlines + f"wd{bit} pre_n sae vcas vref vddp vdda vdd vss column".split()
        text.append(f"xcol{bit}\n" + continued(words) + "\n")
    text.append("\n")
    for bit in range(BITS):
        text.append(f"xiso{bit:<2d}   dout{bit:<2d} qb{bit:<2d} iso vdd vss iso_out\n")
    text.append(".ends\n")
    return "".join(text)


# ------------------------------------------------------------------------------
# Stored checkerboard
# ------------------------------------------------------------------------------

def checkerboard():
    text = [BANNER.format(name="checkerboard.ic", title="Macro array holding the checkerboard")]
    text.append("* Bit j of word i is set when i + j is odd. The column is simulated from\n"
                "* its flat extraction, where the cell nodes are named xcellN_q.\n")
    for bit in range(BITS):
        for row in range(WORDS):
            cell = f"xdut.xcol{bit}.xcell{row}"
            if (row + bit) % 2:
                text.append(f".ic v({cell}_q)={{vdda}} v({cell}_qb)=0\n")
            else:
                text.append(f".ic v({cell}_q)=0 v({cell}_qb)={{vdda}}\n")
    return "".join(text)


def stored_nodes():
    text = [BANNER.format(name="stored_nodes.inc", title="Both stored nodes of every macro cell")]
    text.append("* Kept so that the retention bench can check every cell at the end of its run.\n")
    for bit in range(BITS):
        nodes = []
        for row in range(WORDS):
            cell = f"xdut.xcol{bit}.xcell{row}"
            nodes += [f"v({cell}_q)", f"v({cell}_qb)"]
        for start in range(0, len(nodes), 4):
            text.append(".save " + " ".join(nodes[start:start + 4]) + "\n")
    return "".join(text)


# ------------------------------------------------------------------------------
# Load of the other amplifiers in the column testbench
# ------------------------------------------------------------------------------

LOADS = 15


def sense_load():
    """sense_amp with every device given the multiplier LOADS."""
    source = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "sense_amp.spice")
    devices = []
    with open(source) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == "+":
                devices[-1].extend(words[1:])
            elif words[0].lower().startswith("x"):
                devices.append(words)
    if not devices:
        raise SystemExit(f"write_netlists: no device in {source}")
    if any(word.startswith(("m=", "mult=", "nf=")) for words in devices for word in words):
        raise SystemExit(f"write_netlists: {source} already holds a multiplier or fingers")
    text = [BANNER.format(name="sense_load.inc", title="15 amplifiers as one, for the column bench")]
    text.append(f"* spice/sense_amp.spice with every device given the multiplier {LOADS}. The\n"
                "* kit's models scale the corner threshold shift with a device's width, so\n"
                "* each device keeps its own width, and mult gives it the mismatch of the\n"
                f"* {LOADS} devices' whole area.\n")
    text.append(".subckt sense_load hi_n lo_n rbl refn sae vcas vddp vss\n")
    for words in devices:
        text.append(" ".join(words) + f" mult={LOADS} m={LOADS}\n")
    text.append(".ends\n")
    return "".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.path.join(os.path.dirname(__file__), ".."))
    args = parser.parse_args()
    for name, writer in (("spice/column.spice", column), ("spice/wakesram.spice", macro),
                         ("benches/checkerboard.ic", checkerboard), ("benches/stored_nodes.inc", stored_nodes),
                         ("benches/sense_load.inc", sense_load)):
        path = os.path.join(args.root, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(writer())


if __name__ == "__main__":
    main()

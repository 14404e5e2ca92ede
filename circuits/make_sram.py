#!/usr/bin/env python3
"""Types out circuits/napwell_sram.spice, the macro's top level."""
from pathlib import Path

from floorplan import load_ff

BITS = 16
ROWS = 16

address = [f"A{bit}" for bit in range(4)]
data = [f"D{bit}" for bit in range(BITS)]
outputs = [f"Q{bit}" for bit in range(BITS)]
wordlines = [f"WL{row}" for row in range(ROWS)]

# Inner nets never reuse a port name in another case, since SPICE would join them.
lines = [
    "* Napwell macro top level, 16 words of 16 bits",
    "* Typed out by circuits/make_sram.py; edit the script, not this file.",
    ".subckt napwell_sram VDD VSS CLK RST_N SLEEP CE WE " + " ".join(address + data + outputs) + " READY",
    "",
    "* sequencer and rails",
    "xseq CLK RST_N SLEEP READY ARRAY_SLEEP PERIPH_SLEEP WL_CLAMP PRE_FORCE VDD VSS napwell_sequencer",
    "xswitch VDD VDDA VDDP VSS ARRAY_SLEEP PERIPH_SLEEP napwell_retention_switch",
    "",
    "* access request, CE and READY",
    "* READY comes from VDD and lands on gates only, so the unpowered periphery draws nothing.",
    "xacc_p1 acc_n CE    VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1",
    "xacc_p2 acc_n READY VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1",
    "xacc_n1 acc_n CE    acc_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1",
    "xacc_n2 acc_s READY VSS   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1",
    "xacc_ip acc_d acc_n VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1",
    "xacc_in acc_d acc_n VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1",
    "",
    "* input registers",
    "xreg_acc CLK acc_d access VDDP VDD VSS napwell_input_register",
    "xreg_we CLK WE write VDDP VDD VSS napwell_input_register",
]
lines += [f"xreg_a{bit} CLK A{bit} address{bit} VDDP VDD VSS napwell_input_register" for bit in range(4)]
lines += [f"xreg_d{bit} CLK D{bit} data{bit} VDDP VDD VSS napwell_input_register" for bit in range(BITS)]
lines += [
    "",
    "* control and decoder",
    "xcontrol CLK access write PRE_FORCE dwl pre_n wlen wen sae VDDP VDD VSS napwell_control",
    "xdecoder address0 address1 address2 address3 wlen WL_CLAMP " + " ".join(wordlines) + " dwl VDDP VDD VSS napwell_row_decoder",
    "",
    "* columns",
]
lines += [
    f"xcol{bit} bl{bit} blb{bit} " + " ".join(wordlines)
    + f" dwl pre_n wen sae data{bit} sao{bit} saob{bit} VDDA VDDP VDD VSS napwell_column"
    for bit in range(BITS)
]
lines += ["", "* output latches"]
lines += [f"xout{bit} sao{bit} saob{bit} sae WL_CLAMP Q{bit} VDD VSS napwell_output_latch" for bit in range(BITS)]


def wire(net, names):
    return [f"xwire_{name.lower()} {name} VSS cparasitic c={load_ff(net)}f" for name in names]


lines += ["", "* wire between the blocks, estimated from the floorplan"]
lines += wire("WLEN", ["wlen"])
lines += wire("address0..address3", [f"address{bit}" for bit in range(4)])
lines += wire("access, write", ["access", "write"])
lines += wire("data0..data15", [f"data{bit}" for bit in range(BITS)])
lines += wire("SAO, SAOB", [f"sao{bit}" for bit in range(BITS)] + [f"saob{bit}" for bit in range(BITS)])
lines += wire("Q0..Q15", outputs)
lines += wire("PRE_N, WEN", ["pre_n", "wen"])
lines += wire("SAE", ["sae"])
lines += wire("WL_CLAMP", ["WL_CLAMP"])
lines += wire("PRE_FORCE", ["PRE_FORCE"])
lines += wire("ARRAY_SLEEP, PERIPH_SLEEP", ["ARRAY_SLEEP", "PERIPH_SLEEP"])
lines += wire("READY", ["READY"])
lines += wire("CLK", ["CLK"])
lines += wire("A0..A3, CE, WE", address + ["CE", "WE"])
lines += wire("D0..D15", data)
lines += [
    "",
    "* rails outside the drawn columns",
    "* VDDA runs from the switch to the columns' own rails. VDDP keeps the share",
    "* of the decoder, control and registers.",
    "xwire_vdda VDDA VSS cparasitic c=10f",
    "xwire_vddp VDDP VSS cparasitic c=60f",
    ".ends napwell_sram",
    "",
]
Path(__file__).with_name("napwell_sram.spice").write_text("\n".join(lines))

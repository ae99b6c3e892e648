import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_layout, write_alone  # noqa: E402
from rows import Mos, Row, band  # noqa: E402

PORTS = ["COL", "CSB", "INN", "OUT", "CFA", "CFB", "KAS", "KAO", "KBS", "KBO", "VREF",
         "VKNL", "VKNH", "VKN", "SH", "AZ", "TR", "KEN", "RNG", "VDD", "VSS"]


def draw(layout):
    cell = layout.create_cell("switches")

    # switches that share a terminal are drawn as one two-finger PCell
    nmos = Row("n", "VSS", [
        # phase complements
        Mos("xshn", 0.6, 0.45, ["VSS", "shb"], ["SH"]),
        Mos("xazn", 0.6, 0.45, ["VSS", "azb"], ["AZ"]),
        Mos("xtrn", 0.6, 0.45, ["VSS", "trb"], ["TR"]),
        Mos("xkenn", 0.6, 0.45, ["VSS", "kenb"], ["KEN"]),
        Mos("xrngn", 0.6, 0.45, ["VSS", "rngb"], ["RNG"]),

        # range gating
        Mos("xtrhn1_xtrhn2", 1.2, 0.45, ["trhb", None, "VSS"], ["TR", "RNG"]),
        Mos("xtrhin", 0.6, 0.45, ["VSS", "trh"], ["trhb"]),
        Mos("xkhn1_xkhn2", 1.2, 0.45, ["kenhb", None, "VSS"], ["KEN", "RNG"]),
        Mos("xkhin", 0.6, 0.45, ["VSS", "kenh"], ["kenhb"]),
        Mos("xcrn1_xcrn2", 1.2, 0.45, ["cfbref", None, "VSS"], ["azb", "RNG"]),
        Mos("xcrin", 0.6, 0.45, ["VSS", "cfbrefb"], ["cfbref"]),

        # column sample and its dummy
        Mos("xshsn", 0.6, 0.45, ["COL", "CSB"], ["SH"]),
        Mos("xshdn", 0.3, 0.45, ["CSB", "CSB"], ["shb"]),

        # feedback plates
        Mos("xfarn_xfbrn", 0.6, 0.45, ["CFA", "VREF", "CFB"], ["AZ", "cfbref"]),
        Mos("xfaon_xfbon", 1, 0.45, ["CFA", "OUT", "CFB"], ["TR", "trh"]),

        # summing node, each switch beside its dummy
        Mos("xazdn", 0.5, 0.45, ["INN", "INN"], ["azb"]),
        Mos("xazsn_xkasn", 1, 0.45, ["OUT", "INN", "KAS"], ["AZ", "KEN"]),
        Mos("xkasd", 0.5, 0.45, ["INN", "INN"], ["kenb"]),
        Mos("xkbsd", 0.5, 0.45, ["INN", "INN"], ["kenhb"]),
        Mos("xkbsn", 1, 0.45, ["INN", "KBS"], ["kenh"]),

        # knee capacitors
        Mos("xkaon_xkbon", 0.6, 0.45, ["KAS", "OUT", "KBS"], ["AZ", "AZ"]),
        Mos("xkarn_xkbrn", 0.6, 0.45, ["KAO", "VKN", "KBO"], ["AZ", "AZ"]),
        Mos("xkaan_xkban", 1, 0.45, ["KAO", "OUT", "KBO"], ["KEN", "kenh"]),

        # knee reference select
        Mos("xvln_xvhn", 0.6, 0.45, ["VKNL", "VKN", "VKNH"], ["rngb", "RNG"]),
    ], bars=["INN"])

    pmos = Row("p", "VDD", [
        Mos("xshp", 1.5, 0.4, ["VDD", "shb"], ["SH"]),
        Mos("xazp", 1.5, 0.4, ["VDD", "azb"], ["AZ"]),
        Mos("xtrp", 1.5, 0.4, ["VDD", "trb"], ["TR"]),
        Mos("xkenp", 1.5, 0.4, ["VDD", "kenb"], ["KEN"]),
        Mos("xrngp", 1.5, 0.4, ["VDD", "rngb"], ["RNG"]),

        Mos("xtrhp1_xtrhp2", 1.5, 0.4, ["VDD", "trhb", "VDD"], ["TR", "RNG"]),
        Mos("xtrhip", 1.5, 0.4, ["VDD", "trh"], ["trhb"]),
        Mos("xkhp1_xkhp2", 1.5, 0.4, ["VDD", "kenhb", "VDD"], ["KEN", "RNG"]),
        Mos("xkhip", 1.5, 0.4, ["VDD", "kenh"], ["kenhb"]),
        Mos("xcrp1_xcrp2", 1.5, 0.4, ["VDD", "cfbref", "VDD"], ["azb", "RNG"]),
        Mos("xcrip", 1.5, 0.4, ["VDD", "cfbrefb"], ["cfbref"]),

        Mos("xshsp", 1.2, 0.4, ["COL", "CSB"], ["shb"]),
        Mos("xshdp", 0.6, 0.4, ["CSB", "CSB"], ["SH"]),

        Mos("xfarp_xfbrp", 1.2, 0.4, ["CFA", "VREF", "CFB"], ["azb", "cfbrefb"]),
        Mos("xfaop_xfbop", 2, 0.4, ["CFA", "OUT", "CFB"], ["trb", "trhb"]),

        Mos("xkarp_xkbrp", 1.2, 0.4, ["KAO", "VKN", "KBO"], ["azb", "azb"], gap=4.0),
        Mos("xkaap_xkbap", 2, 0.4, ["KAO", "OUT", "KBO"], ["kenb", "kenhb"]),

        Mos("xvlp_xvhp", 1.2, 0.4, ["VKNL", "VKN", "VKNH"], ["RNG", "rngb"]),
    ])

    ports = band(cell, nmos, pmos, PORTS, at={"VSS": 1.5, "VDD": 4.5})
    return cell, ports


if __name__ == "__main__":
    layout = new_layout()
    cell, ports = draw(layout)
    write_alone(cell, ports, sys.argv[1])

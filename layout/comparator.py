import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_layout, write_alone  # noqa: E402
from rows import Mos, Row, band  # noqa: E402

PORTS = ["OUT", "VKN", "STB", "KN", "AZ", "KEN", "KFLAG", "PWDN", "IBC", "VDD", "VSS"]


def input_pair():
    # pairs of fingers share a drain strip, placed A B B A A B B A (XM1 = A, XM2 = B),
    # with a dummy finger at each end on the tail net
    pattern = "ABBAABBA"
    drain = {"A": "mirror", "B": "stage1"}
    gate = {"A": "OUT", "B": "VKN"}
    strips = ["*tail", "tail"]
    gates = ["tail"]
    for side in pattern:
        strips += [drain[side], "tail"]
        gates += [gate[side], gate[side]]
    strips.append("*tail")
    gates.append("tail")
    return Mos("XM1_XM2", 4, 2, strips, gates, well="tail")


def draw(layout):
    cell = layout.create_cell("comparator")

    pmos = Row("p", "VDD", [
        input_pair(),
        Mos("XMT", 4, 2, ["VDD", "tail", "VDD"], ["pbias", "pbias"], gap=3.4),
        Mos("XMPB", 4, 2, ["VDD", "pbias"], ["pbias"]),
        Mos("XHPB", 0.3, 0.4, ["pbias", "VDD"], ["pwdnb"]),
        Mos("XPWP", 1, 0.4, ["VDD", "pwdnb"], ["PWDN"]),
        Mos("XM7", 4, 2, ["VDD", "stage2"], ["pbias"]),
        Mos("XS1P", 0.6, 1, ["VDD", "above"], ["stage2"]),
        Mos("XS2P", 1, 0.4, ["VDD", "below"], ["above"]),
        Mos("XSBP", 1, 0.4, ["VDD", "stbb"], ["STB"]),
        Mos("XIDP_XIEP", 2, 0.4, ["VDD", None, "hold"], ["below", "stbb"]),
        Mos("XNRF_XNRC_XNRD", 3, 0.4, ["VDD", None, None, "flag"], ["PWDN", "AZ", "hold"]),
        Mos("XFDP_XFEP", 2, 0.4, ["VDD", None, "hold"], ["flag", "STB"]),
        Mos("XF1P", 1, 0.4, ["VDD", "flagb"], ["flag"]),
        Mos("XF2P", 2, 0.4, ["VDD", "KFLAG"], ["flagb"]),
        Mos("XKAP_XKBP", 1, 0.4, ["VDD", "kenb", "VDD"], ["flag", "KN"]),
        Mos("XKOP", 2, 0.4, ["VDD", "KEN"], ["kenb"]),
    ], bars=["tail"])

    nmos = Row("n", "VSS", [
        Mos("XM3", 6, 12, ["VSS", "mirror"], ["mirror"]),
        Mos("XM4", 6, 12, ["VSS", "stage1"], ["mirror"]),
        Mos("XHMR_XHS1", 0.3, 0.45, ["mirror", "VSS", "stage1"], ["PWDN", "PWDN"]),
        Mos("XMNB", 2, 4, ["VSS", "IBC"], ["IBC"]),
        Mos("XHIBC", 0.3, 0.45, ["IBC", "VSS"], ["PWDN"]),
        Mos("XMNP", 2, 4, ["VSS", "pbias"], ["IBC"]),
        Mos("XPWN", 0.5, 0.45, ["VSS", "pwdnb"], ["PWDN"]),
        Mos("XM6", 1, 2, ["VSS", "stage2"], ["stage1"]),
        Mos("XHS2", 0.3, 0.45, ["stage2", "VSS"], ["PWDN"]),
        Mos("XS1N", 0.3, 1, ["VSS", "above"], ["stage2"]),
        Mos("XS2N", 0.5, 0.45, ["VSS", "below"], ["above"]),
        Mos("XSBN", 0.5, 0.45, ["VSS", "stbb"], ["STB"]),
        Mos("XIEN_XIDN", 1, 0.45, ["hold", None, "VSS"], ["STB", "below"]),
        Mos("XNRA_XNRB_XNRE", 0.5, 0.45, ["VSS", "flag", "VSS", "flag"], ["hold", "AZ", "PWDN"]),
        Mos("XFEN_XFDN", 1, 0.45, ["hold", None, "VSS"], ["stbb", "flag"]),
        Mos("XF1N", 0.5, 0.45, ["VSS", "flagb"], ["flag"]),
        Mos("XF2N", 1, 0.45, ["VSS", "KFLAG"], ["flagb"]),
        Mos("XKAN_XKBN", 1, 0.45, ["kenb", None, "VSS"], ["flag", "KN"]),
        Mos("XKON", 1, 0.45, ["VSS", "KEN"], ["kenb"]),
    ])

    ports = band(cell, pmos, nmos, PORTS, at={"VDD": 1.5, "VSS": 56.0})
    return cell, ports


if __name__ == "__main__":
    layout = new_layout()
    cell, ports = draw(layout)
    write_alone(cell, ports, sys.argv[1])

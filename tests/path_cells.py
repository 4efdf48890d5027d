import copy

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


def arc(pin, output, side, sense, when=None):
    return {"pin": pin, "output": output, "side": side, "sense": sense, "when": when}


CELLS = {
    "sg13g2_inv_8": {
        "inputs": ["A"], "outputs": ["Y"],
        "arcs": [arc("A", "Y", {}, NEGATIVE)],
    },
    "sg13g2_nand3_1": {
        "inputs": ["A", "B", "C"], "outputs": ["Y"],
        "arcs": [
            arc("A", "Y", {"B": 1, "C": 1}, NEGATIVE),
            arc("B", "Y", {"A": 1, "C": 1}, NEGATIVE),
            arc("C", "Y", {"A": 1, "B": 1}, NEGATIVE),
        ],
    },
    "sg13g2_nor2b_1": {
        "inputs": ["A", "B_N"], "outputs": ["Y"],
        "arcs": [
            arc("A", "Y", {"B_N": 1}, NEGATIVE),
            arc("B_N", "Y", {"A": 0}, POSITIVE),
        ],
    },
    "sg13g2_a21oi_2": {
        "inputs": ["A1", "A2", "B1"], "outputs": ["Y"],
        "arcs": [
            arc("A1", "Y", {"A2": 1, "B1": 0}, NEGATIVE),
            arc("A2", "Y", {"A1": 1, "B1": 0}, NEGATIVE),
            arc("B1", "Y", {"A1": 0, "A2": 0}, NEGATIVE, "!A1&!A2"),
            arc("B1", "Y", {"A1": 0, "A2": 1}, NEGATIVE, "!A1&A2"),
            arc("B1", "Y", {"A1": 1, "A2": 0}, NEGATIVE, "A1&!A2"),
        ],
    },
    "sg13g2_mux2_1": {
        "inputs": ["A0", "A1", "S"], "outputs": ["X"],
        "arcs": [
            arc("A0", "X", {"A1": 0, "S": 0}, POSITIVE, "!A1&!S"),
            arc("A0", "X", {"A1": 1, "S": 0}, POSITIVE, "A1&!S"),
            arc("A1", "X", {"A0": 0, "S": 1}, POSITIVE, "!A0&S"),
            arc("A1", "X", {"A0": 1, "S": 1}, POSITIVE, "A0&S"),
            arc("S", "X", {"A0": 0, "A1": 1}, POSITIVE, "!A0&A1"),
            arc("S", "X", {"A0": 1, "A1": 0}, NEGATIVE, "A0&!A1"),
        ],
    },
    "sg13g2_xor2_1": {
        "inputs": ["A", "B"], "outputs": ["X"],
        "arcs": [
            arc("A", "X", {"B": 0}, POSITIVE, "!B"),
            arc("A", "X", {"B": 1}, NEGATIVE, "B"),
            arc("B", "X", {"A": 0}, POSITIVE, "!A"),
            arc("B", "X", {"A": 1}, NEGATIVE, "A"),
        ],
    },
}


def six_cells() -> dict:
    return copy.deepcopy(CELLS)

from dataclasses import dataclass

# TABLE 4.5, CODES A00 A10 A20 A30
X2_TABLE = {
    "1111": "FW", "0111": "FE", "1011": "FS", "0011": "FN",
    "1101": "QW", "0101": "QE", "1001": "QS", "0001": "QN",
    "1110": "WW", "0110": "EE", "1010": "SS", "0010": "NN",
    "1100": "LW", "0100": "LE", "1000": "LS", "0000": "LN",
}

# TABLE 4.8, CODES A00 A10 A20 A30 OF THE EAST OUTPUT
EAST_TABLE = {
    "1110": "FW", "0110": "FS", "1010": "FN",
    "0010": "QW", "1100": "QS", "0100": "QN",
    "1000": "WW", "0000": "SS", "1111": "NN",
}

SOURCES = tuple(X2_TABLE.values())
SIGNALS = SOURCES + ("Q", "Qbar")
CODES = tuple(f"{number:04b}" for number in range(16))

COMPASS = "NESW"
CLOCKWISE = {direction: COMPASS[(index + 1) % 4] for index, direction in enumerate(COMPASS)}

# Off level of each output form with nothing selected
OFF_LEVEL = {"AOI": 0, "OAI": 1}


@dataclass(frozen=True)
class RedirectionOutput:
    name: str
    direction: str
    form: str

    @property
    def off_level(self):
        return OFF_LEVEL[self.form]

    @property
    def quarter_turns(self):
        # clockwise from East
        return (COMPASS.index(self.direction) - COMPASS.index("E")) % 4

    @property
    def table(self):
        return {code: turned(source, self.quarter_turns) for code, source in EAST_TABLE.items()}


REDIRECTION_OUTPUTS = {
    "Wout": RedirectionOutput("Wout", "W", "AOI"),
    "Sout": RedirectionOutput("Sout", "S", "OAI"),
}


# CHECKS

def check_code(code):
    if not isinstance(code, str) or code not in CODES:
        raise ValueError(f"code {code!r} is not four bits A00 A10 A20 A30")
    return code


def check_bit(value, what):
    if value not in (0, 1) or isinstance(value, float):
        raise ValueError(f"{what} is {value!r}, not 0 or 1")
    return int(value)


def check_signals(signals):
    unknown = sorted(set(signals) - set(SIGNALS))
    if unknown:
        raise ValueError(f"unknown source {', '.join(map(str, unknown))}")
    missing = [name for name in SIGNALS if name not in signals]
    if missing:
        raise ValueError(f"no level for {', '.join(missing)}")
    return {name: check_bit(signals[name], name) for name in SIGNALS}


def levels(*high):
    # every signal low except those named
    unknown = [name for name in high if name not in SIGNALS]
    if unknown:
        raise ValueError(f"unknown source {', '.join(map(str, unknown))}")
    return {name: int(name in high) for name in SIGNALS}


# TURNING

def turned(source, quarter_turns):
    if source not in SOURCES:
        raise ValueError(f"unknown source {source!r}")
    for _ in range(quarter_turns % 4):
        source = "".join(CLOCKWISE.get(letter, letter) for letter in source)
    return source


# X2 PATH

def x2_source(code):
    return X2_TABLE[check_code(code)]


def x2(code, invert, sequential, read_enable, signals):
    signals = check_signals(signals)
    invert = check_bit(invert, "X2BBS")
    if check_bit(sequential, "X2BQE"):
        return signals["Qbar"] if invert else signals["Q"]
    chosen = signals[x2_source(code)] if check_bit(read_enable, "ReadEN") else 0
    return chosen ^ invert


# REDIRECTION

def redirection_source(output, code, read_enable):
    if output not in REDIRECTION_OUTPUTS:
        raise ValueError(f"unknown redirection output {output!r}")
    code = check_code(code)
    if not check_bit(read_enable, "ReadEN"):
        return None
    return REDIRECTION_OUTPUTS[output].table.get(code)


def redirection(output, code, read_enable, signals):
    signals = check_signals(signals)
    source = redirection_source(output, code, read_enable)
    return REDIRECTION_OUTPUTS[output].off_level if source is None else signals[source]

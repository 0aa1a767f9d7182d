#!/usr/bin/env python3
# IBIS peer readers

import sys

TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")


# NA stands for a column that the peer read as not available
def text(value):
    return "NA" if value is None else repr(float(value))


def columns(values):
    values = list(values)
    values += [None] * (3 - len(values))
    return " ".join(text(value) for value in values)


def pyibis_ami(path):
    from pyibisami.ibis import parser

    with open(path, encoding="ascii") as channel:
        contents = channel.read()
    status, result = parser.parse_ibis_file(contents)
    if status != "Success!":
        raise SystemExit(f"pyibis-ami: {path}: {status}{model_reason(parser, contents)}")
    for warning in result.get("warnings", []):
        print(f"warning {warning}")
    for name, model in result["models"].items():
        print(f"model {name} {model.model_type}")

        # a typ NA NA triple comes back as the typ value alone
        print(f"range voltage {columns(model.vrange or [])}")
        print(f"range temperature {columns(model.trange or [])}")
        if model.c_comp is not None:
            print(f"c_comp {columns(model.c_comp)}")

        # raw rows, before the peer fills NA from the typ column
        raw = model._subDict
        for key in ("vinl", "vinh"):
            if key in raw:
                print(f"{key} {text(raw[key])}")
        for table in TABLES:
            for voltage, currents in raw.get(table, []):
                print(f"row {table} {text(voltage)} {columns(currents)}")

        # the peer keeps [Ramp] as slopes and skips the waveform tables
        ramp = raw.get("ramp")
        if ramp is not None:
            for edge in ("rising", "falling"):
                print(f"ramp {edge} {columns(ramp[edge])}")
            print(f"ramp load {text(ramp['load'])}")


# The file-level message only says where parsing stopped, so parse each
# [Model] on its own to give the reason that the peer found
def model_reason(parser, contents):
    body, _ = parser._preprocess(contents)
    start = body.find("[Model]")
    while start >= 0:
        try:
            parser.node(parser.IBIS_kywrd_parsers, {}).parse_partial(body[start:])
        except parser.ParseError as error:
            return f" ({error.expected})"
        start = body.find("[Model]", start + 1)
    return ""


def eda_ibis_parser(path):
    from ibis_parser import IBISParser

    def number(token):
        return None if token.upper() == "NA" else IBISParser.string2float(token, True)

    def slope(token):
        if token.upper() == "NA":
            return None
        dv, dt = token.split("/")
        return number(dv) / number(dt)

    reader = IBISParser(path)
    reader.reader()
    blocks = {
        "Pulldown": "pulldown",
        "Pullup": "pullup",
        "GND Clamp": "gnd_clamp",
        "POWER Clamp": "power_clamp",
    }
    for model in reader.get_blocks("Model"):
        model_type = model.get_node("Model_type")
        print(f"model {model.title} {model_type.get() if model_type else 'none'}")
        for block, label in (("Voltage Range", "voltage"), ("Temperature Range", "temperature")):
            found = [child for child in model.blocks if child.name == block]
            if found:
                values = found[0].get_node("value").get()
                print(f"range {label} {columns(number(values[corner]) for corner in ('typ', 'min', 'max'))}")
        c_comp = model.get_node("C_comp")
        if c_comp is not None:
            values = c_comp.get()
            print(f"c_comp {columns(number(values[corner]) for corner in ('typ', 'min', 'max'))}")
        for key in ("Vinl", "Vinh"):
            node = model.get_node(key)
            if node is not None:
                print(f"{key.lower()} {text(number(str(node.get())))}")
        for child in model.blocks:
            if child.name not in blocks:
                continue
            table = child.get_node("table")
            if table is None:
                raise SystemExit(f"eda-ibis-parser: {path}: [{child.name}] of {model.title} has no rows")
            for voltage, typ, low, high in zip(*table.get().values()):
                print(f"row {blocks[child.name]} {text(number(voltage))} {columns(number(v) for v in (typ, low, high))}")

        # [Ramp] as slopes, as pyibis-ami keeps it
        for child in model.blocks:
            if child.name != "Ramp":
                continue
            for edge, node in (("rising", "dV/dt_r"), ("falling", "dV/dt_f")):
                values = child.get_node(node).get()
                print(f"ramp {edge} {columns(slope(values[corner]) for corner in ('typ', 'min', 'max'))}")
            load = child.get_node("R_load")
            print(f"ramp load {text(50.0 if load is None else number(str(load.get())))}")

        # waveform tables in file order, with their fixture
        counts = {"Rising Waveform": 0, "Falling Waveform": 0}
        for child in model.blocks:
            if child.name not in counts:
                continue
            counts[child.name] += 1
            edge = child.name.split()[0].lower()
            fixture = f"{text(number(str(child.get_node('R_fixture').get())))} {text(number(str(child.get_node('V_fixture').get())))}"
            table = child.get_node("table")
            if table is None:
                raise SystemExit(f"eda-ibis-parser: {path}: [{child.name}] of {model.title} has no rows")
            for time, typ, low, high in zip(*table.get().values()):
                print(f"wave {edge} {counts[child.name]} {fixture} {text(number(time))} "
                      f"{columns(number(v) for v in (typ, low, high))}")


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("pyibis-ami", "eda-ibis-parser"):
        raise SystemExit("usage: peer_ibis.py pyibis-ami|eda-ibis-parser FILE")
    peer, path = sys.argv[1:]
    if peer == "pyibis-ami":
        pyibis_ami(path)
    else:
        eda_ibis_parser(path)


if __name__ == "__main__":
    main()

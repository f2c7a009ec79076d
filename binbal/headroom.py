"""Saturation margin, vds - vdss, of every transistor that is meant to be saturated.

Runs as a signoff command bench. The core's transistors are found in the netlist that
signoff simulates (extracted or schematic), so the margin holds for the drawn devices,
finger by finger, whatever names the extraction gives them."""

import argparse
import os
import re
import subprocess
import sys

MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
PLACES = {"binbal_core": "xdut.xcore", "binbal_bias": "xdut.xbias"}

# the power-down and gain-setting buffers and switches switch, so they are left out
SWITCH_NETS = {"pd", "pdb", "pdbuf", "lowgain", "lgn", "lgon", "lgoff"}


class HeadroomError(Exception):
    pass


def read_subckts(text, keep=lambda tokens: tokens[0].startswith("x")):
    """Ports and the element lines that keep accepts of each subcircuit, lower case.

    By default only instance lines are kept."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    subckts = {}
    current = None
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            subckts[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            current = None
        elif current and keep(tokens):
            subckts[current][1].append(tokens)
    return subckts


def instances(subckts, name, path, nets):
    """(instance path, model, nets, parameters) of every leaf instance under a subcircuit."""
    if name not in subckts:
        raise HeadroomError(f"no subcircuit {name} in the netlist")
    ports, body = subckts[name]
    found = []
    for tokens in body:
        positional = [token for token in tokens[1:] if "=" not in token]
        parameters = [token for token in tokens[1:] if "=" in token]
        model, nodes = positional[-1], positional[:-1]
        mapped = [nets.get(node, f"{path}.{node}") for node in nodes]
        if model in subckts and model not in MOS:
            inner_ports = subckts[model][0]
            if len(inner_ports) != len(mapped):
                raise HeadroomError(f"{path}.{tokens[0]}: {len(mapped)} nodes for {model}")
            found += instances(subckts, model, f"{path}.{tokens[0]}", dict(zip(inner_ports, mapped)))
        else:
            found.append((f"{path}.{tokens[0]}", model, mapped, parameters))
    return found


def transistors(subckts, name, path, nets):
    """(device path, model, drain, gate, source) of every MOS under a subcircuit."""
    found = []
    for device, model, mapped, _ in instances(subckts, name, path, nets):
        if model in MOS:
            if len(mapped) != 4:
                raise HeadroomError(f"{device}: {len(mapped)} nodes on a transistor")
            found.append((device, model) + tuple(mapped[:3]))
    return found


def short_name(net):
    return re.split(r"[._]", net)[-1]


def saturated(devices):
    """Every transistor but the switches, whose gates sit on the power-down nets."""
    return [device for device in devices if short_name(device[3]) not in SWITCH_NETS]


def control(devices):
    lines = [".control", "op"]
    for path, model, *_ in devices:
        vector = f"@n.{path}.{MOS[model]}"
        lines.append(f'echo "device {path} $&{vector}[vds] $&{vector}[vdss]"')
    lines += [".endc", ".end"]
    return lines


def deck(template, header, netlist, wrapper, devices, control_lines=None):
    """The op testbench with the simulated netlist in place of the deck's own include."""
    text = re.sub(r"(?ims)^\.control.*?^\.endc\s*$", "", template)
    text = re.sub(r"(?im)^\.end\s*$", "", text)
    text = re.sub(r"(?im)^\.include\s+cells/binbal\.spice\s*$", "", text)
    title, _, rest = text.partition("\n")
    if control_lines is None:
        control_lines = control(devices)
    return "\n".join([title, f".include {header}", f".include {netlist}", *wrapper, rest.strip(),
                      *control_lines]) + "\n"


def wrapper_lines(path, listed):
    """The binbal subcircuit and what it includes, less the cells that signoff supplies."""
    folder = os.path.dirname(os.path.abspath(path))
    lines = []
    for line in open(path).read().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match:
            if os.path.splitext(os.path.basename(match.group(1)))[0].lower() in listed:
                continue
            line = f".include {os.path.join(folder, match.group(1))}"
        lines.append(line)
    return lines


def signoff_environment(*names):
    """Values of the SIGNOFF_* variables that a command bench is given, in the order asked."""
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise HeadroomError(f"{missing[0]} is not set")
    return tuple(os.environ[name] for name in names)


def run_ngspice(folder, name, text):
    """Write the deck as NAME.sp in the folder, run it in batch and keep NAME.log; returns stdout."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise HeadroomError(f"ngspice failed on {name}.sp, see {folder}/{name}.log")
    return result.stdout


def margins(log, devices):
    """vds - vdss in mV for each device, from the echo lines of the run."""
    figures = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "device":
            try:
                figures[fields[1]] = (abs(float(fields[2])) - abs(float(fields[3]))) * 1e3
            except ValueError:
                raise HeadroomError(f"cannot read {line.strip()!r}") from None
    missing = [path for path, *_ in devices if path not in figures]
    if missing:
        raise HeadroomError(f"no margin printed for {len(missing)} devices, first {missing[0]}")
    return figures


def role(device):
    """Gate, drain and source nets, the same for every finger of one device."""
    _, model, drain, gate, source = device
    ends = sorted((short_name(drain), short_name(source)))
    return f"{model[-4:]} gate {short_name(gate)} between {ends[0]} and {ends[1]}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--template", default="benches/op.sp")
    parser.add_argument("--wrapper", default="cells/binbal.spice")
    args = parser.parse_args(argv)

    try:
        header, netlist, folder = signoff_environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        subckts = read_subckts(open(netlist).read())
        devices = []
        for name, path in PLACES.items():
            ports = subckts.get(name, ([], []))[0]
            devices += transistors(subckts, name, path, {port: port for port in ports})
        devices = saturated(devices)
        if not devices:
            raise HeadroomError("no saturated transistor found")

        text = deck(open(args.template).read(), header, netlist,
                    wrapper_lines(args.wrapper, set(PLACES)), devices)
        figures = margins(run_ngspice(folder, "headroom", text), devices)
    except (OSError, HeadroomError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    worst = {}
    for device in devices:
        key = role(device)
        worst[key] = min(worst.get(key, float("inf")), figures[device[0]])
    for key, value in sorted(worst.items(), key=lambda item: item[1]):
        print(f"least margin, {key}: {value:.1f} mV")
    print(f"headroom_devices = {len(devices)}")
    print(f"headroom_min_mv = {min(figures.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

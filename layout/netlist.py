import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumk])?(?![A-Za-z_])", re.I)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def value(text, params):
    text = text.strip().strip("{}'")
    expression = NUMBER.sub(lambda m: repr(float(m.group(1) + (m.group(2) or ""))
                                           * SCALE.get((m.group(3) or "").lower(), 1.0)), text)
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(params)))
    except Exception as error:
        raise ValueError(f"cannot evaluate '{text}': {error}") from None


def logical_lines(path):
    return text_lines(Path(path).read_text(), path)


def text_lines(text, origin="netlist"):
    """Lines of SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"{origin}: continuation without a line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(*paths):
    subckts = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                current = {"ports": ports, "defaults": defaults, "lines": []}
                subckts[words[1]] = current
            elif key == ".ends":
                current = None
            elif key.startswith("."):
                continue
            elif current is None:
                raise ValueError(f"{path}: element outside a subcircuit: {line}")
            else:
                current["lines"].append(words)
    return subckts


def flatten(subckts, name, connections, prefix="", overrides=None):
    """MOS devices of a subcircuit, nets renamed through the port map; inner nets get the prefix."""
    cell = subckts[name]
    params = {}
    for key, text in {**cell["defaults"], **(overrides or {})}.items():
        params[key] = value(text, params)
    netmap = dict(zip(cell["ports"], connections))

    def net(local):
        return netmap.get(local, prefix + local)

    devices = []
    for words in cell["lines"]:
        positional = [w for w in words[1:] if "=" not in w]
        assigned = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model, nets = positional[-1], [net(n) for n in positional[:-1]]
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise ValueError(f"{words[0]}: a MOS needs four nets")
            devices.append({
                "name": prefix + words[0], "model": model,
                "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
                "w": value(assigned["w"], params), "l": value(assigned["l"], params),
                "ng": int(round(value(assigned.get("ng", "1"), params)))})
        elif model in subckts:
            sub_overrides = {k: repr(value(v, params)) for k, v in assigned.items()}
            devices += flatten(subckts, model, nets, prefix + words[0] + ".", sub_overrides)
        elif model == "cparasitic":
            continue
        else:
            raise ValueError(f"{words[0]}: unknown model or subcircuit {model}")
    return devices

"""Reader and writer of the model parameter file shared by the real-number model and the loop model."""

from dataclasses import dataclass, field
from pathlib import Path

BANDS = 32
PUMP_CODES = 16


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    f_ref: float
    window: tuple            # vctrl window ends, V
    vmid: float
    monitor: tuple           # vlow and vhigh thresholds, V
    bands: tuple             # (f_mid, kvco_over_f) for bands 0 to 31
    ctr_step: float
    icp: tuple               # (i_up, i_dn) for pump codes 0 to 15
    filter: tuple            # r, c1, c2
    pfd_reset: float
    delay_pfd: float
    delay_div: float
    drift: float | None = None
    comments: tuple = field(default=(), compare=False)

    def f_mid(self, band):
        return self.bands[band][0]

    def kvco_over_f(self, band):
        return self.bands[band][1]


# Field count of each record, its index field excluded
SCALARS = {"f_ref": 1, "vmid": 1, "ctr_step": 1, "pfd_reset": 1, "delay_pfd": 1, "delay_div": 1, "drift": 1,
           "window": 2, "monitor": 2, "filter": 3}
INDEXED = {"band": (BANDS, 2), "icp": (PUMP_CODES, 2)}
OPTIONAL = {"drift"}


# READER

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ParameterError(f"{where}: '{text}' is not a finite number")
    return value


def _index(text, count, where):
    if not text.isdigit() or int(text) >= count:
        raise ParameterError(f"{where}: index '{text}' is outside 0 to {count - 1}")
    return int(text)


def parse(text, source="parameter file"):
    scalars, indexed, comments = {}, {key: {} for key in INDEXED}, []
    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{source} line {number}"
        line, _, comment = raw.partition("#")
        if not line.strip():
            if comment.strip() and not scalars and not any(indexed.values()):
                comments.append(comment.strip())
            continue
        key, *fields = line.split()
        if key in SCALARS:
            if len(fields) != SCALARS[key]:
                raise ParameterError(f"{where}: {key} takes {SCALARS[key]} fields, not {len(fields)}")
            if key in scalars:
                raise ParameterError(f"{where}: {key} appears twice")
            values = tuple(_number(word, where) for word in fields)
            scalars[key] = values[0] if len(values) == 1 else values
        elif key in INDEXED:
            count, width = INDEXED[key]
            if len(fields) != width + 1:
                raise ParameterError(f"{where}: {key} takes an index and {width} fields")
            index = _index(fields[0], count, where)
            if index in indexed[key]:
                raise ParameterError(f"{where}: {key} {index} appears twice")
            indexed[key][index] = tuple(_number(word, where) for word in fields[1:])
        else:
            raise ParameterError(f"{where}: unknown key '{key}'")

    missing = [key for key in SCALARS if key not in scalars and key not in OPTIONAL]
    for key, (count, _) in INDEXED.items():
        missing += [f"{key} {k}" for k in range(count) if k not in indexed[key]]
    if missing:
        raise ParameterError(f"{source}: missing record {', '.join(missing)}")
    return Parameters(
        f_ref=scalars["f_ref"], window=scalars["window"], vmid=scalars["vmid"], monitor=scalars["monitor"],
        bands=tuple(indexed["band"][k] for k in range(BANDS)), ctr_step=scalars["ctr_step"],
        icp=tuple(indexed["icp"][k] for k in range(PUMP_CODES)), filter=scalars["filter"],
        pfd_reset=scalars["pfd_reset"], delay_pfd=scalars["delay_pfd"], delay_div=scalars["delay_div"],
        drift=scalars.get("drift"), comments=tuple(comments))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} does not exist")
    return parse(path.read_text(), str(path))


# WRITER

def format_text(parameters, comments=None):
    p = parameters
    lines = [f"# {line}" if line else "#" for line in (p.comments if comments is None else comments)]
    lines += [
        f"f_ref {p.f_ref:.10g}",
        f"window {p.window[0]:.6g} {p.window[1]:.6g}       # vctrl window ends",
        f"vmid {p.vmid:.10g}",
        f"monitor {p.monitor[0]:.6g} {p.monitor[1]:.6g}       # vlow and vhigh thresholds",
    ]
    lines += [f"band {k} {f:.10g} {kvco:.10g}" for k, (f, kvco) in enumerate(p.bands)]
    lines.append(f"ctr_step {p.ctr_step:.10g}")
    lines += [f"icp {k} {up:.10g} {down:.10g}" for k, (up, down) in enumerate(p.icp)]
    lines += [
        f"filter {p.filter[0]:.10g} {p.filter[1]:.10g} {p.filter[2]:.10g}",
        f"pfd_reset {p.pfd_reset:.10g}",
        f"delay_pfd {p.delay_pfd:.10g}",
        f"delay_div {p.delay_div:.10g}",
    ]
    if p.drift is not None:
        lines.append(f"drift {p.drift:.10g}")
    return "\n".join(lines) + "\n"


def write(path, parameters, comments=None):
    """Writes the file, then reads it back so that a file the readers refuse is never left behind."""
    path = Path(path)
    text = format_text(parameters, comments)
    parse(text, str(path))
    path.write_text(text)
    return path

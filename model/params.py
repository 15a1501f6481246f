"""Model parameter files."""

SIDES = ("p", "n")
SEGMENTS = 8

GLOBAL_NAMES = ("temperature_c", "vrefp", "vrefn", "vcm", "seed",
                "offset_v", "trim_step_v",
                "noise_reset_v", "noise_reset2_v", "noise_cr2_v", "noise_cr3_v", "noise_chain_v",
                "noise_comparator_frame_v", "noise_comparator_10khz_v", "noise_comparator_100khz_v",
                "noise_comparator_1mhz_v", "noise_comparator_v")
SIDE_NAMES = tuple("c1_%d" % segment for segment in range(SEGMENTS)) + (
    "c1_par", "c2", "c2_par", "c3f", "c3g", "c3_par", "cr2", "cr3")

NAMES = GLOBAL_NAMES + tuple("%s_%s" % (name, side) for name in SIDE_NAMES for side in SIDES)
# Figures of each noise source
SOURCES = {"reset": ("noise_reset_v", "noise_reset2_v"),
           "chain": ("noise_chain_v",),
           "cr2": ("noise_cr2_v",),
           "cr3": ("noise_cr3_v",),
           "comparator": ("noise_comparator_frame_v", "noise_comparator_10khz_v", "noise_comparator_100khz_v",
                          "noise_comparator_1mhz_v", "noise_comparator_v")}
NOISE_NAMES = tuple(name for names in SOURCES.values() for name in names)


class ParamsError(ValueError):
    pass


def parse(text, source="params"):
    """Read `name value` lines; every name once, nothing unknown, nothing missing."""
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParamsError("%s line %d: expected `name value`, got %r" % (source, number, raw))
        name, text_value = fields
        if name not in NAMES:
            raise ParamsError("%s line %d: unknown name %r" % (source, number, name))
        if name in values:
            raise ParamsError("%s line %d: %s given twice" % (source, number, name))
        try:
            value = float(text_value)
        except ValueError:
            raise ParamsError("%s line %d: %s is not a number: %r" % (source, number, name, text_value))
        if value != value or value in (float("inf"), float("-inf")):
            raise ParamsError("%s line %d: %s is not finite" % (source, number, name))
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParamsError("%s: missing %s" % (source, ", ".join(missing)))
    for name in NAMES:
        if name.startswith("c") and name[1] in "123r" and values[name] < 0:
            raise ParamsError("%s: %s is negative" % (source, name))
    for name in NOISE_NAMES:
        if values[name] < 0:
            raise ParamsError("%s: %s is negative" % (source, name))
    return values


def read(path):
    with open(path) as handle:
        return parse(handle.read(), path)


def format_values(values, header=()):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParamsError("cannot write, missing %s" % ", ".join(missing))
    lines = ["# " + line for line in header]
    for name in NAMES:
        value = values[name]
        if name == "seed":
            lines.append("%-20s %d" % (name, int(value)))
        else:
            lines.append("%-20s %.9g" % (name, value))
    return "\n".join(lines) + "\n"


def write(path, values, header=()):
    with open(path, "w") as handle:
        handle.write(format_values(values, header))


def source_names(source):
    """Figures of a source; cr names both Cr openings."""
    if source == "cr":
        return SOURCES["cr2"] + SOURCES["cr3"]
    if source not in SOURCES:
        raise ParamsError("unknown noise source %r" % source)
    return SOURCES[source]


def with_noise(values, sources):
    """Copy with only the named noise sources left on."""
    kept = set()
    for source in sources:
        kept.update(source_names(source))
    copy = dict(values)
    for name in NOISE_NAMES:
        if name not in kept:
            copy[name] = 0.0
    return copy


def without(values, source):
    """Copy with one noise source off; the model still makes its draws."""
    copy = dict(values)
    for name in source_names(source):
        copy[name] = 0.0
    return copy

import re
import sys

WIDTH = re.compile(r"(\bw=)([0-9.]+(?:e-?[0-9]+)?)(u)\b", re.IGNORECASE)
AREA = re.compile(r"(\ba[ds]=)([0-9.]+(?:e-?[0-9]+)?)(p)\b", re.IGNORECASE)
PERIMETER = re.compile(r"(\bp[ds]=)([0-9.]+(?:e-?[0-9]+)?)(u)\b", re.IGNORECASE)


class SkewError(Exception):
    pass


def matches(line, instance):
    fields = line.partition("$")[0].lower().split()
    wanted = instance.lower().split()
    if len(wanted) == 1:
        return bool(fields) and fields[0] == wanted[0]
    return fields[1:1 + len(wanted)] == wanted


def skew(text, instance, factor):
    """Scale one device's width. The device is named by its instance, or in an
    extracted netlist, whose names are renumbered, by its terminal nets."""
    if not factor > 0:
        raise SkewError("the width factor must be positive, not {}".format(factor))
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if matches(line, instance)]
    if len(found) != 1:
        raise SkewError("{} device lines match {}, exactly one needed".format(len(found), instance))
    line = lines[found[0]]
    device, separator, comment = line.partition("$")
    widths = WIDTH.findall(device)
    if len(widths) != 1:
        raise SkewError("{} has {} widths in microns, exactly one needed".format(instance, len(widths)))
    old_width = float(widths[0][1])
    width = old_width * factor
    device = WIDTH.sub(lambda match: "{}{:.6g}{}".format(match[1], width, match[3]), device)

    # Extracted junctions follow the width, the diffusion length staying put
    device = AREA.sub(lambda match: "{}{:.6g}{}".format(
        match[1], float(match[2]) * factor, match[3]), device)
    device = PERIMETER.sub(lambda match: "{}{:.6g}{}".format(
        match[1], float(match[2]) + 2 * (width - old_width), match[3]), device)
    lines[found[0]] = device + separator + comment
    return "".join(lines)


def main(arguments):
    if len(arguments) != 4:
        print("usage: skew.py SOURCE INSTANCE|\"NET NET ...\" FACTOR OUTPUT", file=sys.stderr)
        return 2
    source, instance, factor, output = arguments
    try:
        with open(source) as stream:
            text = skew(stream.read(), instance, float(factor))
    except (OSError, ValueError, SkewError) as error:
        print("skew: {}".format(error), file=sys.stderr)
        return 1
    with open(output, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

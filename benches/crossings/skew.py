import re
import sys

WIDTH = re.compile(r"(\bw=)([0-9.]+(?:e-?[0-9]+)?)(u)\b", re.IGNORECASE)


class SkewError(Exception):
    pass


def skew(text, instance, factor):
    if not factor > 0:
        raise SkewError("the width factor must be positive, not {}".format(factor))
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines)
             if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise SkewError("{} instance lines named {}, exactly one needed".format(len(found), instance))
    line = lines[found[0]]
    device, separator, comment = line.partition("$")
    widths = WIDTH.findall(device)
    if len(widths) != 1:
        raise SkewError("{} has {} widths in microns, exactly one needed".format(instance, len(widths)))
    width = float(widths[0][1]) * factor
    device = WIDTH.sub(lambda match: "{}{:.6g}{}".format(match[1], width, match[3]), device)
    lines[found[0]] = device + separator + comment
    return "".join(lines)


def main(arguments):
    if len(arguments) != 4:
        print("usage: skew.py SOURCE INSTANCE FACTOR OUTPUT", file=sys.stderr)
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

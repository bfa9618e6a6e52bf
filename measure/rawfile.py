"""Reader for ngspice's raw files (binary or ascii, real data, one plot)."""
import numpy as np

from measure.common import MeasureError


def read_raw(path):
    """Vector names and a points-by-vectors array of the first plot in the file."""
    try:
        data = path.read_bytes()
    except OSError:
        raise MeasureError(f"{path} is missing") from None
    for marker in (b"Binary:\n", b"Values:\n"):
        start = data.find(marker)
        if start >= 0:
            break
    else:
        raise MeasureError(f"{path} has no Binary or Values section")
    header = data[:start].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds complex data, which this reader does not take")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = header.index("Variables:") + 1
        names = [header[first + k].split("\t")[2] for k in range(count)]
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path} has a garbled header") from None

    body = data[start + len(marker):]
    if marker == b"Binary:\n":
        if len(body) < 8 * count * points:
            raise MeasureError(f"{path} is cut short: {len(body)} bytes for {count} vectors of {points} points")
        values = np.frombuffer(body[: 8 * count * points], dtype="<f8").reshape(points, count)
    else:
        numbers = []
        for word in body.decode(errors="replace").split():
            try:
                numbers.append(float(word))
            except ValueError:
                raise MeasureError(f"{path}: not a number in the values: {word}") from None
        # every point starts with its index
        if len(numbers) != points * (count + 1):
            raise MeasureError(f"{path} has {len(numbers)} numbers, expected {points * (count + 1)}")
        values = np.array(numbers).reshape(points, count + 1)[:, 1:]
    return names, values

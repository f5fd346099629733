import re
from dataclasses import dataclass, field

import numpy as np

HEADER_KEYS = {
    "title", "date", "command", "plotname", "flags", "no. variables",
    "no. points", "dimensions", "option", "variables", "binary", "values",
}


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    path: str
    title: str
    date: str
    plotname: str
    flags: str
    names: list
    kinds: list
    data: np.ndarray
    header: dict = field(default_factory=dict)

    @property
    def is_complex(self):
        return np.iscomplexobj(self.data)

    @property
    def points(self):
        return self.data.shape[1]

    @property
    def scale(self):
        return self.data[0]

    @property
    def time(self):
        if self.names[0].lower() != "time":
            raise KeyError(f"{self.path}: plot '{self.plotname}' has no time scale")
        return self.data[0].real

    @property
    def frequency(self):
        if self.names[0].lower() != "frequency":
            raise KeyError(f"{self.path}: plot '{self.plotname}' has no frequency scale")
        return self.data[0].real

    def index(self, name):
        wanted = _aliases(name)
        for position, candidate in enumerate(self.names):
            if _aliases(candidate) & wanted:
                return position
        raise KeyError(f"{self.path}: no vector '{name}' in plot '{self.plotname}' "
                       f"(has {', '.join(self.names)})")

    def __contains__(self, name):
        try:
            self.index(name)
        except KeyError:
            return False
        return True

    def __getitem__(self, name):
        return self.data[self.index(name)]

    def vectors(self):
        return {name: self.data[position] for position, name in enumerate(self.names)}


def _aliases(name):
    # ngspice names a node v(x) or x and a branch current i(v1) or v1#branch
    name = name.strip().lower()
    found = {name}
    match = re.fullmatch(r"([vi])\((.+)\)", name)
    if match:
        kind, inner = match.groups()
        if kind == "v":
            found.add(inner)
        else:
            found.add(inner + "#branch")
    elif name.endswith("#branch"):
        found.add(f"i({name[:-7]})")
    elif "(" not in name:
        found.add(f"v({name})")
    return found


def read(path):
    return _Parser(path).plots(first_only=True)[0]


def read_all(path):
    return _Parser(path).plots(first_only=False)


class _Parser:

    def __init__(self, path):
        self.path = str(path)
        try:
            with open(path, "rb") as stream:
                self.blob = stream.read()
        except OSError as error:
            raise RawFileError(f"{self.path}: cannot read ({error.strerror})") from None
        self.offset = 0
        self.line = 0

    def fail(self, message):
        raise RawFileError(f"{self.path}: line {self.line}: {message}")

    def next_line(self):
        if self.offset >= len(self.blob):
            return None
        end = self.blob.find(b"\n", self.offset)
        if end < 0:
            end = len(self.blob)
        text = self.blob[self.offset:end].decode("latin-1").rstrip("\r")
        self.offset = end + 1
        self.line += 1
        return text

    def plots(self, first_only):
        plots = []
        while True:
            self.skip_blank()
            if self.offset >= len(self.blob):
                break
            plots.append(self.plot())
            if first_only:
                break
        if not plots:
            raise RawFileError(f"{self.path}: empty file")
        return plots

    def skip_blank(self):
        while self.offset < len(self.blob) and self.blob[self.offset:self.offset + 1] in b" \t\r\n":
            if self.blob[self.offset:self.offset + 1] == b"\n":
                self.line += 1
            self.offset += 1

    def plot(self):
        header, lines = {}, {}
        start_line = self.line + 1
        while True:
            text = self.next_line()
            if text is None:
                self.fail("file ends inside the header")
            if not text.strip():
                continue
            key, colon, value = text.partition(":")
            key = key.strip().lower()
            if not colon or key not in HEADER_KEYS:
                self.fail(f"expected a header line, found {text[:60]!r}")
            if key in ("variables", "binary", "values"):
                break
            header[key] = value.strip()
            lines[key] = self.line
        for required in ("plotname", "flags", "no. variables", "no. points"):
            if required not in header:
                self.fail(f"header from line {start_line} lacks '{required}'")
        if key != "variables":
            self.fail(f"'{text.strip()}' comes before 'Variables:'")

        count = self.integer(header, lines, "no. variables")
        points = self.integer(header, lines, "no. points")
        flags = header["flags"].lower().split()
        if "complex" in flags:
            dtype = complex
        elif "real" in flags:
            dtype = float
        else:
            raise RawFileError(f"{self.path}: line {lines['flags']}: flags '{header['flags']}' "
                               "are neither real nor complex")
        if count < 1:
            self.fail("a plot needs at least one variable")

        names, kinds = [], []
        for expected in range(count):
            text = self.next_line()
            if text is None:
                self.fail(f"file ends in the variable list after {expected} of {count}")
            fields = text.split()
            if len(fields) < 3 or fields[0] != str(expected):
                self.fail(f"expected variable {expected}, found {text.strip()[:60]!r}")
            names.append(fields[1])
            kinds.append(fields[2])

        text = self.next_line()
        while text is not None and not text.strip():
            text = self.next_line()
        marker = (text or "").strip().lower()
        if marker == "binary:":
            data = self.binary(count, points, dtype, names)
        elif marker == "values:":
            data = self.ascii(count, points, dtype, names)
        else:
            self.fail(f"expected 'Binary:' or 'Values:' after {count} variables, "
                      f"found {(text or 'end of file')[:60]!r}")

        plot = Plot(self.path, header.get("title", ""), header.get("date", ""),
                    header["plotname"], header["flags"], names, kinds, data, header)
        self.check(plot)
        return plot

    def integer(self, header, lines, key):
        try:
            value = int(header[key])
        except ValueError:
            value = -1
        if value < 0:
            raise RawFileError(f"{self.path}: line {lines[key]}: '{key}' is not a count: {header[key]!r}")
        return value

    def binary(self, count, points, dtype, names):
        width = 16 if dtype is complex else 8
        size = count * points * width
        available = len(self.blob) - self.offset
        if available < size:
            whole = available // (count * width)
            raise RawFileError(
                f"{self.path}: binary data ends in point {whole} of {points} "
                f"({available} of {size} bytes after line {self.line})")
        raw = np.frombuffer(self.blob, dtype="<f8", count=size // 8, offset=self.offset)
        self.offset += size
        if dtype is complex:
            raw = raw[0::2] + 1j * raw[1::2]
        return raw.reshape(points, count).T.copy()

    def ascii(self, count, points, dtype, names):
        data = np.empty((count, points), dtype=dtype)
        convert = _complex if dtype is complex else float
        for point in range(points):
            for position in range(count):
                text = self.next_line()
                while text is not None and not text.strip():
                    text = self.next_line()
                if text is None:
                    raise RawFileError(
                        f"{self.path}: file ends at line {self.line} in point {point} of {points} "
                        f"(before '{names[position]}')")
                fields = text.split()
                if position == 0:
                    if len(fields) != 2 or fields[0] != str(point):
                        self.fail(f"expected point {point} with its index, found {text.strip()[:60]!r}")
                    value = fields[1]
                else:
                    if len(fields) != 1:
                        self.fail(f"expected one value of '{names[position]}' in point {point}, "
                                  f"found {text.strip()[:60]!r}")
                    value = fields[0]
                try:
                    data[position, point] = convert(value)
                except ValueError:
                    self.fail(f"value of '{names[position]}' in point {point} is not a number: {value!r}")
        return data

    def check(self, plot):
        data = plot.data
        bad = ~np.isfinite(data)
        if bad.any():
            position, point = np.argwhere(bad)[0]
            raise RawFileError(f"{self.path}: plot '{plot.plotname}' has a non-finite value of "
                               f"'{plot.names[position]}' in point {point}")
        if plot.names[0].lower() == "time" and plot.points > 1:
            steps = np.diff(data[0].real)
            if (steps < 0).any():
                point = int(np.argmax(steps < 0)) + 1
                raise RawFileError(f"{self.path}: plot '{plot.plotname}' has time running back "
                                   f"in point {point}")


def _complex(text):
    real, comma, imaginary = text.partition(",")
    if not comma:
        raise ValueError(text)
    return complex(float(real), float(imaginary))


def write(path, names, columns, kinds=None, binary=True, title="", plotname="Transient Analysis",
          date=None):
    """Write one plot the way ngspice does; the first name is the scale."""
    columns = [np.asarray(column) for column in columns]
    if len(columns) != len(names) or len({len(column) for column in columns}) != 1:
        raise ValueError("one column of equal length is needed for each name")
    if kinds is None:
        kinds = [_kind(name) for name in names]
    data = np.array(columns)
    is_complex = np.iscomplexobj(data)
    points = data.shape[1]

    lines = [f"Title: {title}"]
    if date is not None:
        lines.append(f"Date: {date}")
    lines += [
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{position}\t{name}\t{kind}" for position, (name, kind) in enumerate(zip(names, kinds))]

    with open(path, "wb") as stream:
        if binary:
            lines.append("Binary:")
            stream.write(("\n".join(lines) + "\n").encode("latin-1"))
            if is_complex:
                pairs = np.empty((points, len(names), 2))
                pairs[..., 0] = data.T.real
                pairs[..., 1] = data.T.imag
                stream.write(pairs.astype("<f8").tobytes())
            else:
                stream.write(data.T.astype("<f8").tobytes())
            return
        lines.append("Values:")
        number = (lambda value: f"{value.real:.16e},{value.imag:.16e}") if is_complex else (
            lambda value: f"{value:.16e}")
        for point in range(points):
            lines.append(f" {point}\t{number(data[0, point])}")
            lines += [f"\t{number(value)}" for value in data[1:, point]]
            lines.append("")
        stream.write(("\n".join(lines) + "\n").encode("latin-1"))


def _kind(name):
    name = name.lower()
    if name in ("time", "frequency"):
        return name
    return "current" if name.startswith("i(") or name.endswith("#branch") else "voltage"

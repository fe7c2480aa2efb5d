import re


def table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entries in [header] + rows:
        lines.append(f"   * - {escape(entries[0])}")
        lines += [f"     - {escape(entry)}" for entry in entries[1:]]
    return lines + [""]


def escape(text):
    """A table entry with the marks that reStructuredText reads inside a line escaped."""
    text = re.sub(r"_(?=\W|$)", r"\\_", re.sub(r"([*`|\\])", r"\\\1", str(text)))
    return text or ".."

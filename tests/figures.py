def run_main(main, arguments, capsys):
    """(exit code, figures) of a post script's main, or (exit code, stderr) when it fails."""
    code = main(arguments)
    captured = capsys.readouterr()
    if code:
        return code, captured.err
    figures = {}
    for line in captured.out.splitlines():
        key, value = line.split(" = ")
        assert key not in figures, f"{key} printed twice"
        figures[key] = float(value)
    return code, figures


def damage(path, kind, line, column):
    """Leave the wrdata table at path missing, empty, garbled on one line, or with one column renamed."""
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    elif kind == "garbled":
        lines[line] = lines[line][:20] + "*" + lines[line][21:]
        path.write_text("\n".join(lines) + "\n")
    elif kind == "column":
        header = lines[0].split()
        header[column] = "vout"
        path.write_text("\n".join([" ".join(header)] + lines[1:]) + "\n")
    else:
        raise ValueError(kind)

def garble(path, index):
    """Turn the exponent of one number on line index into a letter, as a damaged record would."""
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    return path

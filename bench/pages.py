import subprocess

from bench.spice import ROOT


def revision():
    """The short commit of the work tree, marked when it holds uncommitted changes."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    return commit + (" with uncommitted changes" if git("status", "--porcelain") else "")


def table(headers, rows):
    """A simple reStructuredText table, each column as wide as its widest cell."""
    cells = [headers] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(headers, widths)).rstrip(),
             rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in cells[1:]]
    return "\n".join(lines + [rule]) + "\n"

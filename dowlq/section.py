"""A generated section of a committed document: the lines between a pair of marker lines."""
import argparse
import sys
from pathlib import Path

from dowlq import atomic


class SectionError(ValueError):
    """The document lacks its one pair of markers. One line."""


def splice(text, lines, label, begin, end):
    """text with the lines from the begin marker (a line starting with begin) to the end marker
    (a line equal to end) replaced by lines. Exactly one pair must be there, begin above end."""
    old = text.splitlines()
    begins = [k for k, s in enumerate(old) if s.startswith(begin)]
    ends = [k for k, s in enumerate(old) if s == end]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise SectionError(f"{label}: needs one line starting {begin.strip()!r} and, below it, one "
                           f"line {end!r}; found {len(begins)} and {len(ends)}")
    return "\n".join(old[:begins[0]] + lines + old[ends[0] + 1:]) + "\n"


def rewrite(path, lines_of, begin, end):
    """Rewrite the section of the document at path with the lines that lines_of() returns. The
    document and its markers are checked before lines_of runs, since a generator can take long.
    SectionError or atomic.WriteError on failure, with nothing written."""
    path = Path(path)
    if not path.is_file():
        raise SectionError(f"{path}: no such document")
    text = path.read_text()
    splice(text, [], str(path), begin, end)
    atomic.write_all([(path, splice(text, lines_of(), str(path), begin, end))])


def main(argv, prog, description, what, lines_of, begin, end, errors=()):
    """The command line of a section's generator: python -m PROG DOC. Exit 0 with a line naming
    what was rewritten, 2 with one line on stderr when the document, its markers, the generator
    (errors) or the write fail."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("doc", help=f"document whose {what} is rewritten")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        rewrite(args.doc, lines_of, begin, end)
    except (SectionError, atomic.WriteError, *errors) as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 2
    print(f"{prog}: the {what} of {args.doc}")
    return 0

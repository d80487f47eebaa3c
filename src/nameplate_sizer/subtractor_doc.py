"""doc/subtractor.md: the derivation of the subtractor law and the recorded sweeps against it."""

from pathlib import Path

from . import subtractor, subtractor_check

RECORDED = Path(__file__).resolve().parents[2] / "doc" / "runs"


def document():
    return subtractor.law_document() + "\n" + subtractor_check.doc_section(RECORDED)


def write_doc(path="doc/subtractor.md"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(document())
    return path

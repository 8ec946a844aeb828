import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_decoder_schematics_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_decoder_cells.py"), str(tmp_path)],
                   check=True, capture_output=True)
    written = sorted(tmp_path.glob("*.sch"))
    assert written
    for path in written:
        assert path.read_text() == (ROOT / "cells" / path.name).read_text(), path.name


def test_cell_probes_match_their_generator(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_cell_probes
    monkeypatch.setattr(gen_cell_probes, "HERE", tmp_path)
    gen_cell_probes.write_all()
    written = sorted(tmp_path.glob("*.inc"))
    assert len(written) == 8
    for path in written:
        assert path.read_text() == (ROOT / "benches" / path.name).read_text(), path.name

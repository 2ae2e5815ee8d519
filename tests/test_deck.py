from riofil.deck import inline


def test_inline_resolves_root_and_nested_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/inner.inc").write_text('.model logic d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    (tmp_path / "benches/outer.inc").write_text("r1 a 0 1k\n.include $ROOT/benches/inner.inc\n")
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/benches/outer.inc\n.end\n")
    text = inline(tmp_path / "deck.sp", tmp_path)
    assert ".include" not in text
    assert f'sim_args=["{tmp_path}/build/x.vvp"]' in text
    assert "r1 a 0 1k" in text


def test_inline_keeps_includes_outside_the_project(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include /opt/kit/models.lib\n")
    assert ".include /opt/kit/models.lib" in inline(tmp_path / "deck.sp", tmp_path)

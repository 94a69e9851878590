import helpers

from meas import grid

ROOT = helpers.ROOT


def test_grid_shape():
    points = grid.grid_points()
    assert len(points) == 83
    assert [role for role, _, _ in points[:2]] == [1, -1]
    assert {tuple(pixels) for role, pixels, _ in points if role == 0} >= {(0.0, 2e-6, 0.0, 2e-6)}
    assert len({(tuple(p), tuple(c)) for _, p, c in points[2:]}) == 81


def test_channels_paired_across():
    # Channels 0 and 2 take (x_a, w_b) and channels 1 and 3 take (x_b, w_a)
    for _, pixels, codes in grid.grid_points()[2:]:
        a = grid.PIXEL_LEVELS.index(pixels[0])
        b = grid.PIXEL_LEVELS.index(pixels[1])
        assert codes == [grid.WEIGHT_CODES[b], grid.WEIGHT_CODES[a]] * 2
        assert pixels[2:] == pixels[:2]


def test_spice_include_matches_generator():
    assert (ROOT / "benches" / "mac_grid.inc").read_text() == grid.spice_include()


def test_spice_code_function_matches_list():
    text = grid.spice_include()
    expression = text.split(".func grid_code(g) {", 1)[1].split("}\n", 1)[0]
    for k, code in enumerate(grid.WEIGHT_CODES):
        assert eval_ternary(expression, k) == code


def eval_ternary(expression, g):
    """Evaluate the nested 'g < x ? a : (rest)' form of the include."""
    text = expression.strip()
    while "?" in text:
        condition, rest = text.split("?", 1)
        first, remainder = rest.split(":", 1)
        bound = float(condition.split("<")[1])
        if g < bound:
            return int(first.strip())
        text = remainder.strip()[1:-1].strip()
    return int(text)


def test_mac_deck_takes_the_include():
    deck = (ROOT / "benches" / "mac.sp").read_text()
    assert ".include $ROOT/benches/mac_grid.inc" in deck
    assert "0.25e-6" not in deck
    assert "grid_code(g)" in deck and "grid_code_$&a" in deck

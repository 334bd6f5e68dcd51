import os
import subprocess
import sys
import unittest

import layouts

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
FOLDER = os.path.join(ROOT, "build", "rules_test")
TOLERANCE = 0.002


def case(name, suffix=".gds", **options):
    os.makedirs(FOLDER, exist_ok=True)
    return layouts.write(os.path.join(FOLDER, f"{name}{suffix}"), layouts.CASES[name], **options)


def scratch(name, content):
    os.makedirs(FOLDER, exist_ok=True)
    path = os.path.join(FOLDER, name)
    with open(path, "wb") as stream:
        stream.write(content)
    return path


def run(path, *options, environment=None):
    result = subprocess.run([sys.executable, SCRIPT, path, *options],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


class RulesTest(unittest.TestCase):

    def check(self, name, status, expected, absent=()):
        code, figures, errors = run(case(name))
        self.assertEqual(code, status, f"{name}: {errors}")
        for key, value in expected.items():
            self.assertIn(key, figures, name)
            self.assertAlmostEqual(figures[key], value, delta=TOLERANCE, msg=f"{name}: {key}")
        for key in absent:
            self.assertNotIn(key, figures, name)
        return figures, errors


class LatchupTest(RulesTest):

    def test_inside(self):
        self.check("lub_inside", 0, {"lub_distance_um": 16.0, "lub_untied_areas": 0, "lub_rule_um": 20})

    def test_outside(self):
        figures, errors = self.check("lub_outside", 1, {"lub_distance_um": 20.5, "lub_untied_areas": 1})
        self.assertIn("LU.b", errors)

    def test_diagonal(self):
        self.check("lub_diagonal", 0, {"lub_distance_um": 7.071})

    def test_ring(self):
        self.check("lub_ring", 0, {"lub_distance_um": 10.0, "lub_ties": 1})

    def test_tie_in_well_ignored(self):
        self.check("lub_well_tie", 0, {"lub_distance_um": 16.0, "lub_ties": 1})

    def test_tie_without_contact_ignored(self):
        self.check("lub_bare_tie", 0, {"lub_distance_um": 16.0, "lub_ties": 1})

    def test_nplus_in_well_ignored(self):
        self.check("lub_well_nplus", 0, {"lub_distance_um": 16.0, "lub_nplus_areas": 1})

    def test_largest_in_both_orders(self):
        for name in ("lub_near_first", "lub_far_first"):
            with self.subTest(name):
                self.check(name, 0, {"lub_distance_um": 12.0, "lub_nplus_areas": 2, "lub_ties": 2})

    def test_no_tie(self):
        figures, errors = self.check("lub_no_tie", 1, {"lub_ties": 0, "lub_untied_areas": 1},
                                     absent=["lub_distance_um"])
        self.assertIn("LU.b", errors)


class WideMetalTest(RulesTest):

    def test_each_layer(self):
        for number in range(1, 6):
            prefix = f"metal{number}_wide"
            rule = 0.22 if number == 1 else 0.24
            others = [f"metal{other}_wide_lines" for other in range(1, 6) if other != number]
            with self.subTest(number):
                figures, _ = self.check(f"metal{number}_at_rule", 0,
                                        {f"{prefix}_space_um": rule, f"{prefix}_rule_um": rule,
                                         f"{prefix}_lines": 1})
                self.assertTrue(all(figures[key] == 0 for key in others))
                _, errors = self.check(f"metal{number}_below_rule", 1,
                                       {f"{prefix}_space_um": rule - 0.01})
                self.assertIn(f"Metal{number}:", errors)

    def test_two_wide_lines(self):
        self.check("metal1_two_wide_at_rule", 0, {"metal1_wide_space_um": 0.22, "metal1_wide_lines": 2})
        self.check("metal1_two_wide_below_rule", 1, {"metal1_wide_space_um": 0.21})

    def test_smallest_in_both_orders(self):
        for name in ("metal1_smaller_first", "metal1_smaller_last"):
            with self.subTest(name):
                self.check(name, 0, {"metal1_wide_space_um": 0.25})

    def test_width_limit(self):
        self.check("metal1_width_at_limit", 0, {"metal1_wide_lines": 0}, absent=["metal1_wide_space_um"])
        self.check("metal1_width_above_limit", 1, {"metal1_wide_lines": 1, "metal1_wide_space_um": 0.18})
        for number in range(2, 6):
            with self.subTest(number):
                self.check(f"metal{number}_width_at_limit", 0, {f"metal{number}_wide_lines": 0},
                           absent=[f"metal{number}_wide_space_um"])

    def test_run_limit(self):
        self.check("metal1_run_at_limit", 0, {"metal1_wide_lines": 1}, absent=["metal1_wide_space_um"])
        self.check("metal1_run_above_limit", 1, {"metal1_wide_space_um": 0.2})

    def test_ten_micron_class(self):
        self.check("metal1_wide10_at_rule", 0,
                   {"metal1_wide10_space_um": 0.6, "metal1_wide10_rule_um": 0.6, "metal1_wide10_lines": 2})
        _, errors = self.check("metal1_wide10_below_rule", 1,
                               {"metal1_wide10_space_um": 0.5, "metal1_wide_space_um": 0.5})
        self.assertIn("wider than 10 um", errors)
        self.check("metal1_wide10_short_run", 0, {"metal1_wide10_lines": 2, "metal1_wide_space_um": 0.5},
                   absent=["metal1_wide10_space_um"])
        self.check("metal4_wide10_below_rule", 1, {"metal4_wide10_space_um": 0.5, "metal4_wide10_lines": 1})

    def test_topmetal2(self):
        self.check("topmetal2_at_rule", 0, {"topmetal2_wide_space_um": 5.0, "topmetal2_wide_rule_um": 5.0,
                                            "topmetal2_wide_lines": 2})
        _, errors = self.check("topmetal2_below_rule", 1, {"topmetal2_wide_space_um": 4.5})
        self.assertIn("TopMetal2:", errors)
        self.check("topmetal2_width_at_limit", 0, {"topmetal2_wide_lines": 0},
                   absent=["topmetal2_wide_space_um"])
        self.check("topmetal2_run_at_limit", 0, {"topmetal2_wide_lines": 2},
                   absent=["topmetal2_wide_space_um"])

    def test_coarse_grid(self):
        code, figures, errors = run(case("lub_inside", suffix="_5nm.gds", dbu=0.005))
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["lub_distance_um"], 16.0, delta=TOLERANCE)
        code, figures, errors = run(case("metal1_below_rule", suffix="_5nm.gds", dbu=0.005))
        self.assertEqual(code, 1, errors)
        self.assertAlmostEqual(figures["metal1_wide_space_um"], 0.21, delta=TOLERANCE)

    def test_empty_layout(self):
        figures, _ = self.check("empty", 0, {"lub_nplus_areas": 0, "metal1_wide_lines": 0,
                                             "topmetal2_wide_lines": 0})
        self.assertFalse([key for key in figures if key.endswith("_space_um") or key == "lub_distance_um"])


class InputTest(unittest.TestCase):

    def refused(self, path, *options, environment=None):
        code, figures, errors = run(path, *options, environment=environment)
        self.assertEqual(code, 2, errors)
        self.assertEqual(figures, {})
        self.assertIn("error:", errors)

    def test_missing_file(self):
        self.refused(os.path.join(FOLDER, "no_such_file.gds"))

    def test_empty_file(self):
        self.refused(scratch("empty_file.gds", b""))

    def test_garbled_file(self):
        self.refused(scratch("garbled.gds", b"comparator layout\n" * 20))

    def test_oasis_file(self):
        self.refused(case("lub_inside", suffix=".oas"))

    def test_truncated_gds(self):
        with open(case("metal1_at_rule"), "rb") as stream:
            content = stream.read()
        self.refused(scratch("truncated.gds", content[:len(content) // 2]))

    def test_missing_top_cell(self):
        self.refused(case("lub_inside"), "--top", "no_such_cell")

    def test_several_top_cells(self):
        path = case("lub_inside", extra_tops=["spare"])
        self.refused(path)
        code, figures, errors = run(path, "--top", layouts.TOP)
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["lub_distance_um"], 16.0, delta=TOLERANCE)

    def test_missing_kit(self):
        environment = dict(os.environ, PDK_ROOT=os.path.join(FOLDER, "nokit"))
        self.refused(case("lub_inside"), environment=environment)
        environment.pop("PDK_ROOT")
        self.refused(case("lub_inside"), environment=environment)


if __name__ == "__main__":
    unittest.main()

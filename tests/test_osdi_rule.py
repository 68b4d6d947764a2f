import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).parent.parent
V3_FLAGS = "fpu cx16 lahf_lm popcnt pni ssse3 sse4_1 sse4_2 avx avx2 bmi1 bmi2 f16c fma abm movbe xsave"


def make_osdi(*settings):
    # -B runs the recipe even where build/osdi/psp103.osdi is current; every case here stops before
    # the compiler, so the built file is never touched
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    return subprocess.run(["make", "-s", "-B", "build/osdi/psp103.osdi", *settings], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def cpuinfo(folder, flags):
    path = Path(folder) / "cpuinfo"
    path.write_text(f"processor\t: 0\nflags\t\t: {flags}\n\nprocessor\t: 1\nflags\t\t: {flags}\n")
    return path


class OsdiRule(unittest.TestCase):
    def test_cpu_without_avx2_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = make_osdi(f"CPUINFO={cpuinfo(folder, V3_FLAGS.replace(' avx2', ''))}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("lacks x86-64-v3 (no avx2)", result.stderr)

    def test_cpu_without_movbe_and_fma_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = make_osdi(f"CPUINFO={cpuinfo(folder, V3_FLAGS.replace(' movbe', '').replace(' fma', ''))}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("(no fma movbe)", result.stderr)

    def test_unreadable_cpuinfo_fails(self):
        result = make_osdi("CPUINFO=/nonexistent/cpuinfo")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no CPU flags", result.stderr)

    def test_missing_compiler_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = make_osdi("OPENVAF=openvaf-r-absent", f"CPUINFO={cpuinfo(folder, V3_FLAGS)}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("openvaf-r-absent is not on PATH", result.stderr)


if __name__ == "__main__":
    unittest.main()

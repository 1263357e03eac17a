// Each test binary uses only some of these helpers.
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Command;

pub fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

pub fn case(name: &str) -> PathBuf {
    root().join("tests/cases/lattice").join(name)
}

/// An empty folder of this test binary's own.
pub fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(env!("CARGO_CRATE_NAME")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

/// Runs `lattice build` on a description; returns (success, stderr, out folder).
pub fn build_file(cells: &Path, name: &str) -> (bool, String, PathBuf) {
    let out = scratch(name);
    let result = Command::new(env!("CARGO_BIN_EXE_lattice"))
        .args(["build", "--cells"])
        .arg(cells)
        .arg("--out")
        .arg(&out)
        .output()
        .expect("lattice runs");
    (result.status.success(), String::from_utf8_lossy(&result.stderr).to_string(), out)
}

/// Runs `lattice build` on a case of tests/cases/lattice.
pub fn build(name: &str) -> (bool, String, PathBuf) {
    build_file(&case(name), name)
}

/// The build must fail, name the file, the field and the reason, and write nothing.
pub fn refuses(name: &str, field: &str, reason: &str) -> String {
    let (ok, stderr, out) = build(name);
    assert!(!ok, "{} was accepted", name);
    assert!(stderr.contains(name), "{}: error does not name the file: {}", name, stderr);
    assert!(stderr.contains(field), "{}: error does not name {}: {}", name, field, stderr);
    assert!(stderr.contains(reason), "{}: error does not say '{}': {}", name, reason, stderr);
    assert!(!out.exists(), "{}: something was written to {}", name, out.display());
    stderr
}

// ============================================================================
// mod.rs  Shared helpers of the horim post integration tests
// ============================================================================

use std::path::PathBuf;
use std::process::Output;

/// A fresh folder in the temporary directory, named for the test
pub fn fresh_folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("horim_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn fails_with(output: &Output, text: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "horim post passed");
    assert!(output.stdout.is_empty(), "printed on failure: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(text), "expected '{}' in:\n{}", text, stderr);
}

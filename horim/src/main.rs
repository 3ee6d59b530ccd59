// ============================================================================
// main.rs  The horim command
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use horim::{check, design, netlist, placement, tile, Error};

const USAGE: &str = "usage:
  horim tile [--design FILE] [--unit GDS] [--grid JSON] [--out GDS]
  horim netlist [--design FILE] [--out DIR]
  horim place [--design FILE]
  horim check centroid GDS
  horim check guard-ring GDS";

struct Options {
    design: PathBuf,
    unit: PathBuf,
    grid: PathBuf,
    out: Option<PathBuf>,
}

fn options(args: &[String]) -> Result<Options, Error> {
    let mut options = Options {
        design: PathBuf::from("design/dac.toml"),
        unit: PathBuf::from("build/gds/dac_unit.gds"),
        grid: PathBuf::from("build/gds/dac_unit.json"),
        out: None,
    };
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        let value = rest.next().ok_or_else(|| Error::from(format!("{} needs a value\n{}", flag, USAGE)))?;
        match flag.as_str() {
            "--design" => options.design = PathBuf::from(value),
            "--unit" => options.unit = PathBuf::from(value),
            "--grid" => options.grid = PathBuf::from(value),
            "--out" => options.out = Some(PathBuf::from(value)),
            _ => return Err(format!("unknown option {}\n{}", flag, USAGE).into()),
        }
    }
    Ok(options)
}

fn run(args: &[String]) -> Result<String, Error> {
    let command: Vec<&str> = args.iter().take(2).map(|s| s.as_str()).collect();
    match command.as_slice() {
        ["tile", ..] => {
            let options = options(&args[1..])?;
            let targets = design::read_dac(&options.design)?;
            let grid = design::read_grid(&options.grid)?;
            let placement = placement::place(&targets.array)?;
            let array = tile::tile(&options.unit, &grid, &targets, &placement)?;
            let out = options.out.unwrap_or_else(|| PathBuf::from("build/gds/dac_array.gds"));
            create_parent(&out)?;
            array.library.save(&out).map_err(|e| Error::from(format!("{}: {}", out.display(), e)))?;
            Ok(format!("tile: {} ({:.2} x {:.2} um)", out.display(), array.width, array.height))
        }
        ["netlist", ..] => {
            let options = options(&args[1..])?;
            let targets = design::read_dac(&options.design)?;
            let placement = placement::place(&targets.array)?;
            let out = options.out.unwrap_or_else(|| PathBuf::from("build/netlist")).join("dac_array.spice");
            create_parent(&out)?;
            std::fs::write(&out, netlist::dac_array(&targets, &placement)).map_err(|e| Error::from(format!("{}: {}", out.display(), e)))?;
            Ok(format!("netlist: {}", out.display()))
        }
        ["place", ..] => {
            let options = options(&args[1..])?;
            let targets = design::read_dac(&options.design)?;
            Ok(placement::map(&placement::place(&targets.array)?))
        }
        ["check", "centroid"] | ["check", "guard-ring"] => {
            let path = args.get(2).ok_or_else(|| Error::from(format!("check {} needs a GDS file\n{}", args[1], USAGE)))?;
            if args.len() > 3 {
                return Err(format!("check {} takes one GDS file\n{}", args[1], USAGE).into());
            }
            if args[1] == "centroid" {
                check::centroid(Path::new(path))
            } else {
                check::guard_ring(Path::new(path))
            }
        }
        _ => Err(USAGE.into()),
    }
}

fn create_parent(path: &Path) -> Result<(), Error> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::from(format!("{}: {}", parent.display(), e)))?;
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(report) => {
            println!("{}", report);
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("horim: {}", error);
            ExitCode::FAILURE
        }
    }
}

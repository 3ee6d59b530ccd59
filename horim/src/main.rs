// ============================================================================
// main.rs  The horim command
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use horim::{bias, check, cm_adjust, compose, design, detect, device, error_amp, netlist, placement, size, sizes, spice, supply, sweep, table_check, tile, Error};

const USAGE: &str = "usage:
  horim tables [--grid FILE] [--out DIR] [--jobs N]
  horim size [--design FILE] [--cm-adjust FILE] [--detect FILE] [--bias FILE] [--error-amp FILE] [--limits FILE] [--tables DIR] [--out DIR]
  horim predict [--design FILE] [--bias FILE] [--error-amp FILE] [--sizes JSON] [--limits FILE] [--tables DIR] [--out DIR]
  horim tile [--design FILE] [--sizes JSON] [--unit GDS] [--grid JSON] [--out GDS]
  horim netlist [--design FILE] [--sizes JSON] [--out DIR]
  horim compose cm-adjust [--design FILE] [--grid JSON] [--out GDS]
  horim place [--design FILE]
  horim post gm-codes [--log FILE] [--predictions FILE] [--corner NAME]
  horim post detect-sweep [--log FILE]
  horim post charge-load [--log FILE]
  horim post cm-diff [--log FILE]
  horim post ea-ac [--log FILE] [--predictions FILE] [--corner NAME]
  horim check centroid GDS [--design FILE]
  horim check guard-ring GDS
  horim check tables [--points FILE] [--tables DIR]";

struct Options {
    design: PathBuf,
    cm_adjust: PathBuf,
    detect: PathBuf,
    bias: PathBuf,
    error_amp: PathBuf,
    limits: PathBuf,
    sizes: PathBuf,
    tables: PathBuf,
    unit: PathBuf,
    grid: Option<PathBuf>,
    points: PathBuf,
    jobs: usize,
    out: Option<PathBuf>,
}

fn options(args: &[String]) -> Result<Options, Error> {
    let mut options = Options {
        design: PathBuf::from("design/dac.toml"),
        cm_adjust: PathBuf::from("design/cm_adjust.toml"),
        detect: PathBuf::from("design/detect.toml"),
        bias: PathBuf::from("design/bias.toml"),
        error_amp: PathBuf::from("design/error_amp.toml"),
        limits: PathBuf::from("signoff/cm_control.limits.toml"),
        sizes: PathBuf::from("build/horim/sizes.json"),
        tables: PathBuf::from("build/tables"),
        unit: PathBuf::from("build/gds/dac_unit.gds"),
        grid: None,
        points: PathBuf::from("tests/cases/tables/check_points.toml"),
        jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        out: None,
    };
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        let value = rest.next().ok_or_else(|| Error::from(format!("{} needs a value\n{}", flag, USAGE)))?;
        match flag.as_str() {
            "--design" => options.design = PathBuf::from(value),
            "--cm-adjust" => options.cm_adjust = PathBuf::from(value),
            "--detect" => options.detect = PathBuf::from(value),
            "--bias" => options.bias = PathBuf::from(value),
            "--error-amp" => options.error_amp = PathBuf::from(value),
            "--limits" => options.limits = PathBuf::from(value),
            "--sizes" => options.sizes = PathBuf::from(value),
            "--tables" => options.tables = PathBuf::from(value),
            "--unit" => options.unit = PathBuf::from(value),
            "--grid" => options.grid = Some(PathBuf::from(value)),
            "--points" => options.points = PathBuf::from(value),
            "--jobs" => options.jobs = value.parse().map_err(|_| Error::from(format!("--jobs {}: not a count", value)))?,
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
            let sizes = sizes::read_sizes(&options.sizes)?;
            let grid = design::read_grid(&options.grid.unwrap_or_else(|| PathBuf::from("build/gds/dac_unit.json")))?;
            let placement = placement::place(&targets.array)?;
            let array = tile::tile(&options.unit, &grid, &sizes.dac_unit, &placement)?;
            let out = options.out.unwrap_or_else(|| PathBuf::from("build/gds/dac_array.gds"));
            create_parent(&out)?;
            array.library.save(&out).map_err(|e| Error::from(format!("{}: {}", out.display(), e)))?;
            Ok(format!("tile: {} ({:.2} x {:.2} um)", out.display(), array.width, array.height))
        }
        ["size", ..] => {
            let options = options(&args[1..])?;
            let targets = design::read_dac(&options.design)?;
            let tables = size::Tables::load(&options.tables)?;
            let kit = spice::Kit::find(&tables.tables[0].kit)?;
            let mismatch = size::Mismatch::from_kit(&kit)?;
            let (dac_unit, mut report) = size::size_dac_unit(&targets, &tables, &mismatch)?;

            let corners = device::read_corners(&options.limits)?;
            let stage_targets = cm_adjust::read_targets(&options.cm_adjust)?;
            let stage_tables = cm_adjust::Tables::load(&options.tables, &corners)?;
            let stage = cm_adjust::size(&stage_targets, &targets, &dac_unit, &stage_tables)?;
            let predictions = corners.iter().map(|c| cm_adjust::predict(&stage, &targets, &dac_unit, &stage_tables, c)).collect::<Result<Vec<_>, _>>()?;
            report.push_str(&format!("\n\n{}", cm_adjust::report(&stage, &predictions)));
            for prediction in &predictions {
                cm_adjust::judge(prediction, &stage_targets.limits, targets.unit.out_max).map_err(|e| Error::from(format!("{}\n{}", report, e)))?;
            }

            let load = cm_adjust::bias_load(&stage, &dac_unit);
            let (bias_sizes, amplifier, amplifier_report) = amplifier(&options, &corners, &stage_tables, &load)?;
            report.push_str(&format!("\n\n{}", amplifier_report));

            let detect_targets = detect::read_targets(&options.detect)?;
            let detect_tables = detect::Tables::load(&options.tables, &corners)?;
            let (bias_corners, amplifier_corners) = amplifier_predictions(&options, &corners, &stage_tables, &bias_sizes, &amplifier, &load)?;
            let loads: Vec<detect::Load> = bias_corners
                .iter()
                .zip(&amplifier_corners)
                .map(|(b, a)| detect::Load { corner: b.corner.clone(), ibias: b.detect_current, c_in: a.rest.cin, vcma: a.rest.vcma, amp_sigma: a.offset_sigma })
                .collect();
            let sizing = detect::size(&detect_targets, &detect_tables, &loads)?;
            let mut detect_report = detect::report(&detect_targets, &sizing);
            let summaries: Vec<detect::Summary> = sizing.results.iter().map(|r| detect::Summary::of(r, &detect_targets)).collect();
            detect::judge(&summaries, &detect_targets).map_err(|e| Error::from(format!("{}\n{}", detect_report, e)))?;
            detect_report.push_str(&x_cm_report(&options, &stage_tables, &amplifier, &bias_corners, &sizing)?);

            // the block at code 63: cm_adjust's tail from its prediction at
            // the nominal IBDAC, scaled to the bias's IBDAC at each corner
            let i0_ratio = stage.source.ng as f64 / stage.source_bias.ng as f64;
            let mut supplies = Vec::new();
            for (((b, a), r), p) in bias_corners.iter().zip(&amplifier_corners).zip(&sizing.results).zip(&predictions) {
                let tail = p.codes.last().ok_or_else(|| Error::from("cm_adjust prediction without codes"))?.tail;
                let cm = supply::cm_adjust_current(b.dac_current, b.vff_current, tail / (1e-6 * stage.ibdac_ua), i0_ratio);
                supplies.push(supply::BlockSupply {
                    corner: b.corner.name.clone(),
                    cells: vec![("bias", 2.0 * b.current), ("detect", 1e-6 * r.budget.total()), ("error_amp", a.rest.supply), ("cm_adjust", cm)],
                });
            }
            if supplies.len() != corners.len() {
                return Err(format!("block supply: {} of {} corners predicted", supplies.len(), corners.len()).into());
            }
            report.push_str(&supply::report(&supplies, supply::read_limit(&options.limits)?));

            let generator = format!("written by `horim size` from {}, {} and {}", options.design.display(), options.cm_adjust.display(), options.tables.display());
            let sizes = sizes::Sizes { generator, dac_unit, cm_adjust: stage, detect: sizing.sizes.clone(), bias: bias_sizes, error_amp: amplifier };
            let out = options.out.unwrap_or_else(|| PathBuf::from("build/horim"));
            write(&out.join("sizes.json"), &(serde_json::to_string_pretty(&sizes).map_err(|e| Error::from(e.to_string()))? + "\n"))?;
            write(&out.join("size_report.txt"), &format!("{}\n", report))?;

            let detect_generator = format!("written by `horim size` from {}, {} and {}", options.detect.display(), options.limits.display(), options.tables.display());
            write(&out.join("detect_report.txt"), &format!("# detect_report.txt  {}\n\n{}", detect_generator, detect_report))?;
            write(&out.join("detect_predictions.csv"), &detect::predictions_csv(&sizing, &detect_generator))?;
            write(&out.join("detect_bench.sp"), &detect::bench_deck(&sizing, &detect_generator))?;
            Ok(format!("{}\n{}\nsize: {} and {}", report, detect::summary_line(&sizing), out.join("sizes.json").display(), out.join("detect_report.txt").display()))
        }
        ["predict", ..] => {
            let options = options(&args[1..])?;
            let targets = design::read_dac(&options.design)?;
            let sizes = sizes::read_sizes(&options.sizes)?;
            let corners = device::read_corners(&options.limits)?;
            let tables = cm_adjust::Tables::load(&options.tables, &corners)?;
            let predictions = corners.iter().map(|c| cm_adjust::predict(&sizes.cm_adjust, &targets, &sizes.dac_unit, &tables, c)).collect::<Result<Vec<_>, _>>()?;
            let generator = format!("written by `horim predict` from {} and {}", options.sizes.display(), options.tables.display());
            let load = cm_adjust::bias_load(&sizes.cm_adjust, &sizes.dac_unit);
            let (_, amplifier_predictions) = amplifier_predictions(&options, &corners, &tables, &sizes.bias, &sizes.error_amp, &load)?;
            let out = options.out.unwrap_or_else(|| PathBuf::from("build/horim"));
            let rows = error_amp::predictions_rows(&amplifier_predictions);
            write(&out.join("predictions.csv"), &(cm_adjust::predictions_csv(&sizes.cm_adjust, &predictions, &generator) + &rows))?;
            write(&out.join("cm_adjust_bias.sp"), &cm_adjust::bias_deck(&sizes.cm_adjust, &generator))?;
            let report = cm_adjust::report(&sizes.cm_adjust, &predictions);
            write(&out.join("predict_report.txt"), &report)?;
            Ok(format!("{}predict: {}", report, out.join("predictions.csv").display()))
        }
        ["tables", ..] => {
            let options = options(&args[1..])?;
            let grid = options.grid.unwrap_or_else(|| PathBuf::from("design/tables.toml"));
            let out = options.out.unwrap_or_else(|| PathBuf::from("build/tables"));
            let start = std::time::Instant::now();
            let written = sweep::build(&grid, &out, options.jobs)?;
            let names: Vec<String> = written.iter().map(|p| p.display().to_string()).collect();
            Ok(format!("tables: {} tables in {:.1} s on {} jobs\n  {}", written.len(), start.elapsed().as_secs_f64(), options.jobs, names.join("\n  ")))
        }
        ["netlist", ..] => {
            let options = options(&args[1..])?;
            let targets = design::read_dac(&options.design)?;
            let sizes = sizes::read_sizes(&options.sizes)?;
            let placement = placement::place(&targets.array)?;
            let out = options.out.unwrap_or_else(|| PathBuf::from("build/netlist"));
            write(&out.join("dac_array.spice"), &netlist::dac_array(&sizes.dac_unit, &placement))?;
            write(&out.join("cm_adjust.spice"), &netlist::cm_adjust(&sizes.cm_adjust, &sizes.dac_unit))?;
            write(&out.join("detect.spice"), &detect::netlist(&sizes.detect))?;
            write(&out.join("bias.spice"), &bias::netlist(&sizes.bias))?;
            write(&out.join("error_amp.spice"), &error_amp::netlist(&sizes.error_amp))?;
            write(&out.join("track_hold.spice"), &error_amp::track_hold_netlist(&sizes.error_amp.track_hold))?;
            let names: Vec<String> = ["dac_array", "cm_adjust", "detect", "bias", "error_amp", "track_hold"].iter().map(|n| out.join(format!("{}.spice", n)).display().to_string()).collect();
            Ok(format!("netlist: {}", names.join(", ")))
        }
        ["compose", "cm-adjust"] => {
            let options = options(&args[2..])?;
            let targets = design::read_dac(&options.design)?;
            let grid = design::read_grid(&options.grid.unwrap_or_else(|| PathBuf::from("build/gds/dac_unit.json")))?;
            let placement = placement::place(&targets.array)?;
            let core = compose::read_core_frame(Path::new("build/gds/cm_adjust_core.json"))?;
            let library = compose::cm_adjust(Path::new("build/gds/dac_array.gds"), Path::new("build/gds/cm_adjust_core.gds"), &core, &grid, &placement)?;
            let out = options.out.unwrap_or_else(|| PathBuf::from("build/gds/cm_adjust.gds"));
            create_parent(&out)?;
            library.save(&out).map_err(|e| Error::from(format!("{}: {}", out.display(), e)))?;
            Ok(format!("compose: {}", out.display()))
        }
        ["place", ..] => {
            let options = options(&args[1..])?;
            let targets = design::read_dac(&options.design)?;
            Ok(placement::map(&placement::place(&targets.array)?))
        }
        ["check", "tables"] => {
            let options = options(&args[2..])?;
            table_check::check(&options.points, &options.tables, &options.tables)
        }
        ["check", "centroid"] => {
            let path = args.get(2).ok_or_else(|| Error::from(format!("check centroid needs a GDS file\n{}", USAGE)))?;
            let options = options(&args[3..])?;
            check::centroid(Path::new(path), &design::read_dac(&options.design)?.array)
        }
        ["check", "guard-ring"] => {
            let path = args.get(2).ok_or_else(|| Error::from(format!("check guard-ring needs a GDS file\n{}", USAGE)))?;
            if args.len() > 3 {
                return Err(format!("check guard-ring takes one GDS file\n{}", USAGE).into());
            }
            check::guard_ring(Path::new(path))
        }
        ["post", "gm-codes"] => horim::post::gm_codes(&args[2..]),
        ["post", "detect-sweep"] => horim::detect_post::detect_sweep(&args[2..]),
        ["post", "charge-load"] => horim::detect_post::charge_load(&args[2..]),
        ["post", "cm-diff"] => horim::detect_post::cm_diff(&args[2..]),
        ["post", "ea-ac"] => horim::ea_post::ea_ac(&args[2..]),
        _ => Err(USAGE.into()),
    }
}

/// The bias and the amplifier: sized at tt, judged at every corner
fn amplifier(options: &Options, corners: &[device::Corner], tables: &cm_adjust::Tables, load: &bias::OutputLoad) -> Result<(bias::BiasSizes, error_amp::ErrorAmpSizes, String), Error> {
    let bias_targets = bias::read_targets(&options.bias)?;
    let targets = error_amp::read_targets(&options.error_amp)?;
    let bias_sizes = bias::size(&bias_targets, tables, load)?;
    let nominal = bias::at_corner(&bias_sizes, &bias_targets, tables, &device::nominal(), load)?;
    let sizes = error_amp::size(&targets, tables, &nominal)?;
    let (bias_corners, predictions) = amplifier_predictions(options, corners, tables, &bias_sizes, &sizes, load)?;
    let report = format!("{}\n{}", bias::report(&bias_sizes, &bias_corners), error_amp::report(&sizes, &predictions));
    for c in &bias_corners {
        bias::judge(c, &bias_targets.limits).map_err(|e| Error::from(format!("{}\n{}", report, e)))?;
    }
    for p in &predictions {
        error_amp::judge(p, &targets.limits).map_err(|e| Error::from(format!("{}\n{}", report, e)))?;
    }
    let misses: Vec<String> = predictions.iter().flat_map(|p| error_amp::misses(p, &targets.limits)).collect();
    let report = if misses.is_empty() { report } else { format!("{}\nrows missed (signoff/pending)\n  {}\n", report, misses.join("\n  ")) };
    Ok((bias_sizes, sizes, report))
}

/// error_amp with its inputs at the X CM that the sharing leaves at both
/// ends of the range; a stack that breaks goes to signoff/pending.
fn x_cm_report(options: &Options, tables: &cm_adjust::Tables, amplifier: &error_amp::ErrorAmpSizes, bias_corners: &[bias::CornerBias], sizing: &detect::Sizing) -> Result<String, Error> {
    let targets = error_amp::read_targets(&options.error_amp)?;
    let limit = targets.limits.saturation_margin_min;
    let share_max = targets.buffer.reset_share_max;
    let mut text = String::from("\nerror_amp at the X CM after the sharing (least stack margin, mV), and the reset current into VCMA\n  corner   low end      high end     reset uA (low, high)  buffer tail uA  share\n");
    let mut missed = Vec::new();
    for (b, r) in bias_corners.iter().zip(&sizing.results) {
        let mut cells = Vec::new();
        for x_cm in [r.x_cm_low, r.x_cm_high] {
            let cell = match error_amp::analyse(amplifier, &targets, tables, b, x_cm - r.vcma) {
                Ok(state) => {
                    let (device, margin) = state.least_margin();
                    if !(margin >= limit) {
                        missed.push(format!("error_amp at {}: {} is {:.0} mV above saturation with X at {:.3} V, below {:.0} mV", b.corner.name, device, 1e3 * margin, x_cm, 1e3 * limit));
                    }
                    format!("{:.0} ({})", 1e3 * margin, device)
                }
                Err(e) => {
                    missed.push(format!("error_amp at {}: no operating point with X at {:.3} V ({})", b.corner.name, x_cm, e));
                    "none".to_string()
                }
            };
            cells.push(cell);
        }
        // the resets return the sharing's charge into VCMA, which sinks it
        // only through the replica pair device
        let rest = error_amp::analyse(amplifier, &targets, tables, b, 0.0)?;
        let reset = error_amp::worst_reset(r.reset_low, r.reset_high);
        let share = reset / rest.vcma_current;
        missed.extend(error_amp::reset_miss(&b.corner.name, reset, rest.vcma_current, share_max));
        text.push_str(&format!("  {:<8} {:<12} {:<12} {:<5.2} {:<15.2} {:<15.2} {:.2}\n", b.corner.name, cells[0], cells[1], 1e6 * r.reset_low, 1e6 * r.reset_high, 1e6 * rest.vcma_current, share));
    }
    if !missed.is_empty() {
        text.push_str(&format!("  stack missed (signoff/pending)\n    {}\n", missed.join("\n    ")));
    }
    Ok(text)
}

fn amplifier_predictions(
    options: &Options,
    corners: &[device::Corner],
    tables: &cm_adjust::Tables,
    bias_sizes: &bias::BiasSizes,
    sizes: &error_amp::ErrorAmpSizes,
    load: &bias::OutputLoad,
) -> Result<(Vec<bias::CornerBias>, Vec<error_amp::CornerPrediction>), Error> {
    let bias_targets = bias::read_targets(&options.bias)?;
    let targets = error_amp::read_targets(&options.error_amp)?;
    let kit = spice::Kit::find("ihp-sg13g2")?;
    let pmos = size::Mismatch::from_kit(&kit)?;
    let nmos_vt = kit.mismatch_parameter("sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm")?;
    let mut bias_corners = Vec::new();
    let mut predictions = Vec::new();
    for corner in corners {
        let at = bias::at_corner(bias_sizes, &bias_targets, tables, corner, load)?;
        predictions.push(error_amp::predict(sizes, &targets, tables, &at, &pmos, nmos_vt)?);
        bias_corners.push(at);
    }
    Ok((bias_corners, predictions))
}

fn write(path: &Path, text: &str) -> Result<(), Error> {
    create_parent(path)?;
    std::fs::write(path, text).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))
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

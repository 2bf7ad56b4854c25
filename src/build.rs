// Views of every sign-off cell

use std::path::{Path, PathBuf};

use crate::benches;
use crate::cells::mim::mim_array;
use crate::cells::mirror::{mirror, Side};
use crate::cells::ring::Tap;
use crate::cells::acbc::Hierarchy;
use crate::cells::{self, placement, Built};
use crate::geometry::Rect;
use crate::sizing::Record;
use crate::views::spice::Circuit;
use crate::views::{self, gds, lef};

/// The three views of one cell, as bytes.
pub struct Views {
    pub name: String,
    pub spice: Vec<u8>,
    pub lef: Vec<u8>,
    pub gds: Vec<u8>,
}

impl Views {
    pub fn of(built: &Built) -> Views {
        Views {
            name: built.top.clone(),
            spice: built.circuit.to_spice().into_bytes(),
            lef: lef::to_text(&built.lib, &built.top).into_bytes(),
            gds: gds::to_bytes(&built.lib, &built.top),
        }
    }

    /// File names under an output root, with their contents.
    pub fn files(&self) -> [(String, &[u8]); 3] {
        [
            (format!("cells/{}.spice", self.name), &self.spice),
            (format!("lef/{}.lef", self.name), &self.lef),
            (format!("gds/{}.gds", self.name), &self.gds),
        ]
    }

    pub fn check_sizes(&self) -> Result<(), String> {
        for (path, bytes) in self.files() {
            views::check_view_size(&path, bytes.len() as u64)?;
        }
        Ok(())
    }
}

/// Every sign-off cell, drawn at the sizes of the record.
pub fn all_cells(record: &Record) -> Result<Vec<Built>, String> {
    let device = |name: &str| record.device(name).map_err(|e| e.to_string());
    let capacitor = |name: &str| record.capacitor(name).map_err(|e| e.to_string());
    let side = |name: &str| -> Result<Side, String> {
        let nets = record.nets_of(name).map_err(|e| e.to_string())?;
        Ok(Side { name: name.to_string(), device: device(name)?, gate: nets[1].to_uppercase(), drain: nets[0].to_uppercase() })
    };

    let sinks = mirror(
        "sinks",
        &side("M13")?,
        &side("M14")?,
        "VSS",
        Tap::P,
        "sinks: folding sinks M13 and M14, nfet_01v8_lvt, interdigitated with dummies in a p-tap ring",
    )?;
    let load = mirror(
        "load",
        &side("M17")?,
        &side("M18")?,
        "VDD",
        Tap::N,
        "load: first-stage load mirror, pfet_01v8_lvt, M17 the diode on N1A, interdigitated with dummies in an n-well ring",
    )?;
    Ok(vec![
        cells::ring::ptap_ring(),
        cells::ring::nwell_ring(),
        cells::pair::pair(&device("M11")?, &device("M12")?)?,
        sinks,
        load,
        cells::bias::pmirror(record)?,
        cells::bias::nmirror(record)?,
        cells::bias::reference(record)?,
        cells::bias::startup(record)?,
        cells::signal::cascodes(record)?,
        cells::signal::gain(record)?,
        cells::signal::output(record)?,
        mim_array("mim_cm", &capacitor("Cm")?, "mim_cm: Miller capacitor Cm, cap_mim_m3_1 units")?,
        mim_array("mim_ca", &capacitor("Ca")?, "mim_ca: ac coupling capacitor Ca, cap_mim_m3_1 units")?,
    ])
}

/// Budget of the placement's GDS file, which holds every group cell and the MIM cells once,
/// as the amplifier's file will.
pub const LIBRARY_BUDGET: usize = 38_000;

/// Refuses a placement file over its budget.
pub fn check_library_size(bytes: usize) -> Result<(), String> {
    if bytes > LIBRARY_BUDGET {
        return Err(format!(
            "the placement of the amplifier's cells takes {bytes} bytes of GDS with every shared cell once, over the budget of {LIBRARY_BUDGET}"
        ));
    }
    Ok(())
}

/// Reads a placement's GDS file, checks that its top cell places every cell that the amplifier
/// needs, and holds it to the budget; gives its size in bytes.
pub fn check_placement_file(path: &Path) -> Result<usize, String> {
    let bytes = std::fs::read(path).map_err(|e| format!("{}: cannot read the placement: {e}", path.display()))?;
    let size = bytes.len();
    let gds = gds21::GdsLibrary::from_bytes(bytes).map_err(|e| format!("{}: not a GDS file: {e:?}", path.display()))?;
    let top = gds
        .structs
        .iter()
        .find(|s| s.name == placement::TOP)
        .ok_or_else(|| format!("{}: no top cell {}", path.display(), placement::TOP))?;
    let placed: Vec<&str> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            gds21::GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    for (instance, cell) in placement::required() {
        if !placed.contains(&cell.as_str()) {
            return Err(format!("{}: {} places no {cell} for {instance}", path.display(), placement::TOP));
        }
    }
    let wanted = placement::required().len();
    if placed.len() != wanted {
        return Err(format!("{}: {} places {} cells, the amplifier has {wanted}", path.display(), placement::TOP, placed.len()));
    }
    check_library_size(size).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(size)
}

/// The amplifier's schematic from its group cells, which has no layout yet, and where each
/// device and net of the record sits in it.
pub fn amplifier(record: &Record, built: &[Built]) -> Result<(Circuit, Hierarchy), String> {
    let groups: Vec<&Circuit> =
        built.iter().map(|cell| &cell.circuit).filter(|c| cells::acbc::GROUP_CELLS.contains(&c.name.as_str())).collect();
    let top = cells::acbc::schematic(record, &groups)?;
    let hierarchy = Hierarchy::of(record, &top, &groups)?;
    Ok((top, hierarchy))
}

/// Views of every cell, and the placement of the amplifier's cells.
pub struct Output {
    pub views: Vec<Views>,
    /// Path of the placement's GDS file, its size in bytes and its bounding box
    pub placement: PathBuf,
    pub placement_bytes: usize,
    pub placement_bbox: Rect,
}

/// Draws every cell and writes its views and the placement under `out`; nothing is written
/// unless every view passes, and the placement is then read back and held to its budget.
pub fn build(record_path: &Path, out: &Path) -> Result<Output, String> {
    let record = Record::read(record_path).map_err(|e| e.to_string())?;
    let built = all_cells(&record)?;
    for cell in &built {
        crate::thick_oxide::check(&cell.lib, &cell.top)?;
    }
    let views: Vec<Views> = built.iter().map(Views::of).collect();
    let (placed_lib, _) = placement::placement(&built, &placement::Floorplan::plan())?;
    let placement_bbox = placed_lib.bbox(placement::TOP);
    let placement_gds = gds::to_bytes(&placed_lib, placement::TOP);
    let (top, hierarchy) = amplifier(&record, &built)?;
    let schematics: Vec<(String, Vec<u8>)> = vec![
        (format!("cells/{}.spice", top.name), top.to_spice().into_bytes()),
        ("benches/op.sp".into(), benches::op_deck(&record, &hierarchy)?.into_bytes()),
        ("benches/iq_sens.sp".into(), benches::iq_sensitivity_deck(&record, &hierarchy)?.into_bytes()),
    ];
    for view in &views {
        view.check_sizes()?;
    }
    for (path, bytes) in &schematics {
        views::check_view_size(path, bytes.len() as u64)?;
    }

    let placement = PathBuf::from(format!("gds/{}.gds", placement::TOP));
    let files = views
        .iter()
        .flat_map(|view| view.files())
        .chain(schematics.iter().map(|(path, bytes)| (path.clone(), bytes.as_slice())))
        .chain(std::iter::once((placement.display().to_string(), placement_gds.as_slice())));
    for (path, bytes) in files {
        let path = out.join(path);
        std::fs::create_dir_all(path.parent().expect("folder")).map_err(|e| format!("{}: {e}", path.display()))?;
        std::fs::write(&path, bytes).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    let placement = out.join(placement);
    let placement_bytes = check_placement_file(&placement)?;
    Ok(Output { views, placement, placement_bytes, placement_bbox })
}

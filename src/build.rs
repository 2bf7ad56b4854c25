// Views of every sign-off cell

use std::path::Path;

use crate::benches;
use crate::cells::mim::mim_array;
use crate::cells::mirror::{mirror, Side};
use crate::cells::ring::Tap;
use crate::cells::{self, Built};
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
    let side = |name: &str, gate: &str, drain: &str| -> Result<Side, String> {
        Ok(Side { name: name.to_string(), device: device(name)?, gate: gate.to_string(), drain: drain.to_string() })
    };

    let sinks = mirror(
        "sinks",
        &side("M13", "NBIAS", "F1")?,
        &side("M14", "NBIAS", "F2")?,
        "VSS",
        Tap::P,
        "sinks: folding sinks M13 and M14, nfet_01v8_lvt, interdigitated with dummies in a p-tap ring",
    )?;
    let load = mirror(
        "load",
        &side("M17", "N1A", "N1A")?,
        &side("M18", "N1A", "V1")?,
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
        mim_array("mim_cm", &capacitor("Cm")?, "mim_cm: Miller capacitor Cm, cap_mim_m3_1 units")?,
        mim_array("mim_ca", &capacitor("Ca")?, "mim_ca: ac coupling capacitor Ca, cap_mim_m3_1 units")?,
    ])
}

/// Budget of one GDS file that holds every group cell and the MIM cells, each shared cell once.
pub const LIBRARY_BUDGET: usize = 38_000;

/// Cells that show a primitive on its own and that the amplifier does not place.
pub const PRIMITIVE_CELLS: [&str; 2] = ["ptap_ring", "nwell_ring"];

/// Size of one GDS library of the cells that the amplifier places, each shared subcell once.
pub fn library_size(built: &[Built]) -> usize {
    let placed: Vec<&Built> = built.iter().filter(|cell| !PRIMITIVE_CELLS.contains(&cell.top.as_str())).collect();
    let mut lib = crate::geometry::Library::new();
    for cell in &placed {
        lib.merge(cell.lib.clone());
    }
    let tops: Vec<&str> = placed.iter().map(|cell| cell.top.as_str()).collect();
    gds::size_of_all(&lib, &tops)
}

/// Refuses a library of the amplifier's cells over its budget.
pub fn check_library_size(bytes: usize) -> Result<(), String> {
    if bytes > LIBRARY_BUDGET {
        return Err(format!(
            "the amplifier's cells take {bytes} bytes of GDS with every shared cell once, over the budget of {LIBRARY_BUDGET}"
        ));
    }
    Ok(())
}

/// Cells that have a schematic and no layout yet.
pub fn schematic_cells(record: &Record) -> Result<Vec<Circuit>, String> {
    Ok(vec![cells::acbc::schematic(record)?])
}

/// Views of every cell, and the size of one GDS library that holds them all.
pub struct Output {
    pub views: Vec<Views>,
    pub library_bytes: usize,
}

/// Draws every cell and writes its views under `out`; nothing is written unless every view passes.
pub fn build(record_path: &Path, out: &Path) -> Result<Output, String> {
    let record = Record::read(record_path).map_err(|e| e.to_string())?;
    let built = all_cells(&record)?;
    for cell in &built {
        crate::thick_oxide::check(&cell.lib, &cell.top)?;
    }
    let views: Vec<Views> = built.iter().map(Views::of).collect();
    let library_bytes = library_size(&built);
    let mut schematics: Vec<(String, Vec<u8>)> = schematic_cells(&record)?
        .iter()
        .map(|circuit| (format!("cells/{}.spice", circuit.name), circuit.to_spice().into_bytes()))
        .collect();
    schematics.push(("benches/op.sp".into(), benches::op_deck(&record)?.into_bytes()));
    schematics.push(("benches/iq_sens.sp".into(), benches::iq_sensitivity_deck(&record)?.into_bytes()));
    for view in &views {
        view.check_sizes()?;
    }
    check_library_size(library_bytes)?;
    for (path, bytes) in &schematics {
        views::check_view_size(path, bytes.len() as u64)?;
    }

    let files = views.iter().flat_map(|view| view.files()).chain(schematics.iter().map(|(path, bytes)| (path.clone(), bytes.as_slice())));
    for (path, bytes) in files {
        let path = out.join(path);
        std::fs::create_dir_all(path.parent().expect("folder")).map_err(|e| format!("{}: {e}", path.display()))?;
        std::fs::write(&path, bytes).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    Ok(Output { views, library_bytes })
}

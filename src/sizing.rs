// Sizing record

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use serde::Deserialize;

use crate::pdk::{self, Device, DeviceKind, MimCap};

#[derive(Debug)]
pub struct RecordError(pub String);

impl std::fmt::Display for RecordError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for RecordError {}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRecord {
    kit: String,
    #[serde(default)]
    device: BTreeMap<String, RawDevice>,
    #[serde(default)]
    capacitor: BTreeMap<String, RawCapacitor>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDevice {
    #[serde(rename = "type")]
    kind: String,
    w: f64,
    l: f64,
    fingers: i64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCapacitor {
    #[serde(rename = "type")]
    kind: String,
    unit_w: f64,
    unit_l: f64,
    units: i64,
}

/// Every device size of a design, checked against the kit when read.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub devices: BTreeMap<String, Device>,
    pub capacitors: BTreeMap<String, MimCap>,
}

impl Record {
    pub fn read(path: &Path) -> Result<Record, RecordError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| RecordError(format!("{}: cannot read the sizing record: {e}", path.display())))?;
        Record::parse(&text).map_err(|e| RecordError(format!("{}: {}", path.display(), e.0)))
    }

    pub fn parse(text: &str) -> Result<Record, RecordError> {
        let raw: RawRecord = toml::from_str(text).map_err(|e| RecordError(e.to_string()))?;
        if raw.kit != pdk::KIT {
            return Err(RecordError(format!(
                "kit: '{}' is not a kit this crate draws (only '{}')",
                raw.kit,
                pdk::KIT
            )));
        }

        let mut devices = BTreeMap::new();
        for (name, device) in raw.device {
            let kind = DeviceKind::parse(&device.kind)
                .filter(|kind| kind.is_mos())
                .ok_or_else(|| RecordError(format!("device.{name}.type: unknown transistor type '{}'", device.kind)))?;
            let sized = Device::new(kind, device.w, device.l, device.fingers)
                .map_err(|e| RecordError(format!("device.{name}: {e}")))?;
            devices.insert(name, sized);
        }

        let mut capacitors = BTreeMap::new();
        for (name, capacitor) in raw.capacitor {
            if DeviceKind::parse(&capacitor.kind) != Some(DeviceKind::CapMimM3) {
                return Err(RecordError(format!(
                    "capacitor.{name}.type: unknown capacitor type '{}'",
                    capacitor.kind
                )));
            }
            let sized = MimCap::new(capacitor.unit_w, capacitor.unit_l, capacitor.units)
                .map_err(|e| RecordError(format!("capacitor.{name}: {e}")))?;
            capacitors.insert(name, sized);
        }

        Ok(Record { devices, capacitors })
    }

    pub fn device(&self, name: &str) -> Result<Device, RecordError> {
        self.devices
            .get(name)
            .copied()
            .ok_or_else(|| RecordError(format!("device.{name}: missing from the sizing record")))
    }

    pub fn to_toml(&self) -> String {
        let um = |nm: i64| nm as f64 / 1000.0;
        let mut text = format!("kit = \"{}\"\n", pdk::KIT);
        for (name, device) in &self.devices {
            let _ = write!(
                text,
                "\n[device.{name}]\ntype = \"{}\"\nw = {:?}\nl = {:?}\nfingers = {}\n",
                device.kind,
                um(device.w),
                um(device.l),
                device.fingers
            );
        }
        for (name, capacitor) in &self.capacitors {
            let _ = write!(
                text,
                "\n[capacitor.{name}]\ntype = \"cap_mim_m3_1\"\nunit_w = {:?}\nunit_l = {:?}\nunits = {}\n",
                um(capacitor.unit_w),
                um(capacitor.unit_l),
                capacitor.units
            );
        }
        text
    }
}

// Row patterns and pair sizes

use torab::cells::row::{RowSpec, Strip};
use torab::pdk::{Device, DeviceKind};

fn spec(pattern: Vec<usize>, dummies: usize) -> RowSpec {
    RowSpec {
        name: "row".to_string(),
        device: Device::new(DeviceKind::Pfet01v8Lvt, 10.0, 1.0, 2).unwrap(),
        pattern,
        dummies,
        gate_bus: vec![0, 1],
        drain_bus: vec![2, 3],
        bus_nets: ["GA", "GB", "DA", "DB"].iter().map(|s| s.to_string()).collect(),
        source_net: "S".to_string(),
        device_names: vec!["MA".to_string(), "MB".to_string()],
    }
}

#[test]
fn abba_strips_alternate_drain_and_source() {
    let row = spec(vec![0, 1, 1, 0], 1);
    row.check().unwrap();
    let strips: Vec<Strip> = (0..=row.finger_count()).map(|t| row.strip(t)).collect();
    println!("{strips:?}");
    assert_eq!(
        strips,
        vec![
            Strip::Source,
            Strip::Drain(0),
            Strip::Source,
            Strip::Drain(1),
            Strip::Source,
            Strip::Drain(0),
            Strip::Source
        ]
    );
}

#[test]
fn fingers_that_share_a_drain_must_share_a_device() {
    assert!(spec(vec![0, 1, 0, 1], 1).check().unwrap_err().contains("share a drain"));
    assert!(spec(vec![0, 1, 1], 1).check().unwrap_err().contains("even number"));
    assert!(spec(vec![], 1).check().is_err());
    assert!(spec(vec![0, 1, 1, 0], 0).check().unwrap_err().contains("dummy"));
}

#[test]
fn pair_sides_must_match() {
    let a = Device::new(DeviceKind::Pfet01v8Lvt, 100.0, 1.0, 20).unwrap();
    let b = Device::new(DeviceKind::Pfet01v8Lvt, 96.0, 1.0, 20).unwrap();
    assert!(torab::cells::pair::pair(&a, &b).is_err());
    assert!(torab::cells::pair::pair(&b, &a).is_err());
    let n = Device::new(DeviceKind::Nfet01v8Lvt, 100.0, 1.0, 20).unwrap();
    assert!(torab::cells::pair::pair(&n, &n).is_err());
    let odd = Device::new(DeviceKind::Pfet01v8Lvt, 90.0, 1.0, 18).unwrap();
    assert!(torab::cells::pair::pair(&odd, &odd).unwrap_err().contains("even number"));
}

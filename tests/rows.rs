// Row plans and pair sizes

use torab::cells::row::{EndTie, Finger, RowDevice, RowSpec, Slot};
use torab::pdk::{Device, DeviceKind};

fn device() -> Device {
    Device::new(DeviceKind::Pfet01v8Lvt, 10.0, 1.0, 2).unwrap()
}

fn devices() -> Vec<RowDevice> {
    vec![RowDevice::new("MA", "DA", "GA", "S"), RowDevice::new("MB", "DB", "GB", "S")]
}

fn buses() -> Vec<String> {
    ["GA", "GB", "DA", "DB"].iter().map(|s| s.to_string()).collect()
}

fn planned(plan: &[Slot]) -> Result<RowSpec, String> {
    RowSpec::planned("row", device(), devices(), plan, "S", "S", &buses(), EndTie::Rail)
}

#[test]
fn abba_strips_alternate_drain_and_source() {
    let row = planned(&[Slot::Drain(0), Slot::Source, Slot::Drain(1), Slot::Source, Slot::Drain(0)]).unwrap();
    println!("{:?}", row.strips);
    assert_eq!(row.strips, ["S", "DA", "S", "DB", "S", "DA", "S"]);
    let dummy = |tie_left| Finger::Dummy { tie_left };
    let fingers = [dummy(true), Finger::Device(0), Finger::Device(1), Finger::Device(1), Finger::Device(0), dummy(false)];
    assert_eq!(row.fingers, fingers);
}

#[test]
fn a_gap_places_a_dummy_tied_to_the_rail() {
    // MB's source is the rail and MA's is not, so the dummy between them ties to MB's side
    let devices = vec![RowDevice::new("MA", "DA", "GA", "X"), RowDevice::new("MB", "DB", "GB", "S")];
    let mut buses = buses();
    buses.push("X".to_string());
    let plan = [Slot::Source, Slot::Drain(0), Slot::Source, Slot::Gap, Slot::Source, Slot::Drain(1), Slot::Source];
    let row = RowSpec::planned("row", device(), devices.clone(), &plan, "S", "S", &buses, EndTie::Rail).unwrap();
    println!("{:?}", row.strips);
    assert_eq!(row.strips, ["S", "X", "DA", "X", "S", "DB", "S", "S"]);
    assert_eq!(row.fingers[3], Finger::Dummy { tie_left: false });

    // Swapped, the dummy ties to the left
    let devices = vec![RowDevice::new("MA", "DA", "GA", "S"), RowDevice::new("MB", "DB", "GB", "X")];
    let row = RowSpec::planned("row", device(), devices, &plan, "S", "S", &buses, EndTie::Rail).unwrap();
    assert_eq!(row.fingers[3], Finger::Dummy { tie_left: true });
}

#[test]
fn shorted_ends_take_the_net_of_their_inner_strip() {
    let row = RowSpec::planned("row", device(), devices(), &[Slot::Drain(0), Slot::Source], "S", "S", &buses(), EndTie::Inner)
        .unwrap();
    assert_eq!(row.strips, ["DA", "DA", "S", "S"]);
}

#[test]
fn plans_that_cannot_share_strips_are_refused() {
    let drains = planned(&[Slot::Drain(0), Slot::Drain(1)]).unwrap_err();
    assert!(drains.contains("side by side"), "{drains}");
    let sources = planned(&[Slot::Source, Slot::Source]).unwrap_err();
    assert!(sources.contains("two sources"), "{sources}");
    assert!(planned(&[Slot::Gap, Slot::Drain(0), Slot::Source]).is_err());
    assert!(planned(&[Slot::Drain(0), Slot::Source, Slot::Gap]).is_err());
    assert!(planned(&[]).is_err());
    let unknown = planned(&[Slot::Drain(0), Slot::Source, Slot::Drain(2)]).unwrap_err();
    assert!(unknown.contains("names device 2"), "{unknown}");

    // A gate net without a bus
    let short: Vec<String> = ["GA", "DA", "DB"].iter().map(|s| s.to_string()).collect();
    let plan = [Slot::Drain(0), Slot::Source, Slot::Drain(1)];
    let error = RowSpec::planned("row", device(), devices(), &plan, "S", "S", &short, EndTie::Rail).unwrap_err();
    assert!(error.contains("has no bus"), "{error}");
}

#[test]
fn check_refuses_rows_without_end_dummies_or_with_loose_strips() {
    let mut row = planned(&[Slot::Drain(0), Slot::Source, Slot::Drain(1)]).unwrap();
    row.check().unwrap();

    let mut no_dummy = row.clone();
    no_dummy.fingers[0] = Finger::Device(0);
    assert!(no_dummy.check().unwrap_err().contains("dummy"));

    // A finger between the wrong strips
    let mut crossed = row.clone();
    crossed.strips[1] = "DB".to_string();
    assert!(crossed.check().unwrap_err().contains("not its drain"));

    // A net on two strips that no bus joins
    row.devices[0].drain = "N".to_string();
    row.devices[1].drain = "N".to_string();
    row.strips = ["S", "N", "S", "N", "S"].iter().map(|s| s.to_string()).collect();
    assert!(row.check().unwrap_err().contains("more than one strip"));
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

#[test]
fn bands_of_one_ring_must_share_their_type() {
    // One set of implants covers a ring's bands, so a thin-oxide band and a native band are refused
    use torab::cells::group::{group, Section};
    use torab::cells::ring::Tap;
    let row = |name: &str, kind: DeviceKind, l: f64| {
        let devices = vec![RowDevice::new("M1", "D", "G", "VSS")];
        let device = Device::new(kind, 2.0, l, 2).unwrap();
        RowSpec::planned(name, device, devices, &[Slot::Drain(0), Slot::Source, Slot::Drain(0)], "VSS", "VSS", &["G".into(), "D".into()], EndTie::Rail).unwrap()
    };
    let thin = row("thin", DeviceKind::Nfet01v8Lvt, 1.0);
    let native = row("native", DeviceKind::Nfet03v3Nvt, 0.8);
    let mut mixed = Section::of_rows(vec![thin.clone()], Tap::P, "VSS");
    mixed.bands.push(vec![native]);
    let e = group("mixed", "mixed", &["G", "D", "VSS"], &[mixed]).unwrap_err();
    println!("{e}");
    assert!(e.contains("share their type"));

    // Two thin-oxide bands of different lengths pass
    let mut two = Section::of_rows(vec![thin], Tap::P, "VSS");
    two.bands.push(vec![row("longer", DeviceKind::Nfet01v8Lvt, 2.0)]);
    assert!(group("two", "two", &["G", "D", "VSS"], &[two]).is_ok());
}

// ----------------------------------------------------------------------------
// sky130_rules.hpp  template geometry and kit rules, in nm
// ----------------------------------------------------------------------------
#pragma once

namespace gorvel::rules {

// kit rules (SkyWater SKY130 periphery rules)
constexpr int diffSpacing         = 270;  // difftap.3
constexpr int liconSize           = 170;  // licon.1
constexpr int liconDiffEnclosure  = 40;   // licon.5a
constexpr int polyWidth           = 150;  // poly.1a
constexpr int polySpacing         = 210;  // poly.2
constexpr int polyEndcap          = 130;  // poly.8
constexpr int polyPadEnclosure    = 50;   // licon.8
constexpr int polyPadEnclosureEnd = 80;   // licon.8a, on one pair of sides
constexpr int liconGate           = 50;   // licon.11, to a standard-cell gate
constexpr int polyDiffSpacing     = 75;   // poly.4
constexpr int diffOverhang        = 250;  // poly.7
constexpr int polyLiconDiff       = 190;  // licon.14
constexpr int polyLiconPsdm       = 235;  // licon.9 with psdm.5a
constexpr int li1Width            = 170;  // li.1
constexpr int li1Spacing          = 170;  // li.3
constexpr long li1MinArea         = 56100;  // li.6, in nm2
constexpr int li1LiconEnclosure   = 80;   // li.5
constexpr int mconSize            = 170;  // ct.1
constexpr int mconSpacing         = 190;  // ct.2
constexpr int met1Width           = 140;  // m1.1
constexpr int met1Spacing         = 140;  // m1.2
constexpr int met1McEnclosure     = 30;   // m1.4
constexpr int met1McEnclosureEnd  = 60;   // m1.5

// template
constexpr int sitePitch      = 460;
constexpr int rowHeight      = 2720;
constexpr int railHalf       = 240;   // met1 rail, 0.48 um
constexpr int li1RailHalf    = 85;
constexpr int nDiffBottom    = 235;
constexpr int pDiffTop       = 2485;
constexpr int maxNWidth      = 650;
constexpr int maxPWidth      = 1000;
constexpr int nContactBottom = 335;
constexpr int pContactTop    = 2380;
constexpr int trackPitch     = 340;
constexpr int trackOffset    = 170;
constexpr int firstTrack     = 1;
constexpr int lastTrack      = 6;
constexpr int nwellBottom    = 1305;
constexpr int nwellOverhang  = 190;

// x distances along a row, between centres
constexpr int endEnclosure  = 60;                                          // licon.5c, beyond an end contact
constexpr int gateToContact = polyWidth / 2 + liconGate + liconSize / 2;    // 0.21 um
constexpr int stepPitch     = polyWidth + diffOverhang + polyDiffSpacing;   // 0.475 um between gates of unequal width
constexpr int stepRun       = polyWidth / 2 + diffOverhang;                 // full width beside the wider gate
constexpr int contactToEnd  = liconSize / 2 + endEnclosure;                 // 0.145 um
constexpr int breakPitch    = 2 * contactToEnd + diffSpacing;              // 0.56 um between end contacts of two chains
constexpr int edgeContact   = contactToEnd + diffSpacing / 2;              // 0.28 um from the cell edge
static_assert(gateToContact == 210 && stepPitch == 475 && breakPitch == 560 && edgeContact == 280);

// wells and implants, full width so that any neighbour abuts cleanly
constexpr int pwellInset  = 415;
constexpr int pwellBottom = 170;
constexpr int pwellTop    = 1015;
constexpr int nsdmBottom  = -190;
constexpr int nsdmTop     = 1015;  // 0.13 um over a 0.65 um nFET
constexpr int psdmBottom  = 1360;  // psdm.5a over a 1.00 um pFET
constexpr int psdmTop     = 2910;
constexpr int hvtpBottom  = 1305;

constexpr int nDiffTop(int nWidth) { return nDiffBottom + nWidth; }
constexpr int pDiffBottom(int pWidth) { return pDiffTop - pWidth; }

// gate pads sit on the N level, just above the nFET, or on the P level, just below the pFET
constexpr int nPadLiconBottom(int nWidth) { return nDiffTop(nWidth) + polyLiconDiff; }
constexpr int pPadLiconBottom(int pWidth) { return pDiffBottom(pWidth) - polyLiconPsdm - liconSize; }

// channel between the rows: one gate contact, or two stacked where an N and a P line meet
constexpr int channelHeight(int nWidth, int pWidth) { return pDiffBottom(pWidth) - nDiffTop(nWidth); }
constexpr int contactChannel = polyLiconDiff + liconSize + polyLiconPsdm;
constexpr int cutChannel     = polyLiconDiff + 2 * liconSize + 2 * polyPadEnclosure + polySpacing + polyLiconPsdm;
static_assert(contactChannel == 595 && cutChannel == 1075);
static_assert(channelHeight(maxNWidth, maxPWidth) >= contactChannel);

// li1 of a diffusion contact, and the met1 landing of an mcon
constexpr int nContactLiBottom = nContactBottom - li1LiconEnclosure;      // 0.255 um
constexpr int nContactLiTop    = nContactBottom + liconSize + li1LiconEnclosure;
constexpr int pContactLiTop    = pContactTop + li1LiconEnclosure;         // 2.46 um
constexpr int pContactLiBottom = pContactTop - liconSize - li1LiconEnclosure;
constexpr int landingHalfX     = mconSize / 2 + met1McEnclosureEnd;       // 0.145 um
constexpr int landingHalfY     = mconSize / 2 + met1McEnclosure;          // 0.115 um
constexpr int landingGap       = 2 * landingHalfX + met1Spacing;          // 0.43 um between landings of two nets
constexpr int mconGap          = mconSize + mconSpacing;                  // 0.36 um between mcons on neighbouring tracks

// pin stubs cover these met1 tracks
constexpr int firstPinTrack = 2;
constexpr int lastPinTrack  = 5;

constexpr int trackY(int track) { return trackOffset + trackPitch * track; }
constexpr int trackBottom(int track) { return trackY(track) - mconSize / 2; }
constexpr int trackTop(int track) { return trackY(track) + mconSize / 2; }
constexpr int columnX(int column) { return sitePitch / 2 + column * sitePitch; }

}  // namespace gorvel::rules
